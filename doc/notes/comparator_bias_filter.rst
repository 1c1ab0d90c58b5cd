TIA loop disturbed through the comparator bias node
---------------------------------------------------

With a bias filter of 300 kOhm and 1.8 pF in the comparator and six-unit
strings, the tia bench showed -276 degrees at crossover on the signal loop at
ss, 1.62 V, -20 C. A 100 pF capacitor on the comparator's bias node, or 1 pF
on the OTA output, restored 85 degrees; a capacitor on VBP alone did not. The
filter pole near 300 kHz sat at the TIA crossover.

The filter is now 1 MOhm (res_high_po, W 0.35 um, L 1000 um) and 5 pF, which
puts its pole near 30 kHz. The tia bench gives 84 to 88 degrees at the five
corners, and the comparator delays did not change by more than 0.05 us.

The resistor has since been removed, because the comparator now takes its bias
from a leg of its own (see the note on the output stage kicking VBP). The 5 pF
capacitor stays on the bias node.
