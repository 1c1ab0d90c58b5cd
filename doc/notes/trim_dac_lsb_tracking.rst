LSB tracking of the detector signal
-----------------------------------

The unit sinks run in weak inversion with their gate 65 mV above a diode of the
same length that carries about 60 nA from a string of VBP units. The offset is
that current through a 1.7 MOhm res_high_po, so the unit current goes as
exp(65 mV / nU_T) and falls with temperature close to the detector signal,
which goes as 1/(nU_T) squared.

========  ============  ===========  =======
Corner    LSB (nA)      Target (nA)  Ratio
========  ============  ===========  =======
ss_cold   8.84          7.9          1.12
ff_cold   6.75          7.9          0.85
tt        5.72          5.9          0.97
ss_hot    4.69          4.3          1.09
ff_hot    3.84          4.3          0.89
========  ============  ===========  =======

The cold-to-hot ratio is 1.88 at ss and 1.76 at ff, against 1.84 for the
signal. The spread between ss and ff comes from the resistor corner, since the
gate offset is proportional to the resistance. The figures are from the
trim_dac bench with no mismatch.
