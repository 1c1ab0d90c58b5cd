Loop phase lost through the shared VBP line
-------------------------------------------

With VBP taken from a plain diode-connected pfet (about 230 kOhm), the replica
TIA showed a phase of -252 degrees at crossover at ff, 1.98 V, -20 C, while
both loops reached 86 degrees with the comparator replaced by 20 fF. A 100 pF
capacitor from VBP to VDD restored 84 to 89 degrees, so the coupling ran
through VBP. The channel charge of the comparator's tail and inverter strings
moves with their drain voltages and modulates VBP, which sets the detector
supply of both TIAs.

The comparator now takes its bias through its own filter (see the comparator
note on its bias filter), and bias_gen drives VBP from a source follower. With
both, a local 3.2 pF capacitor on VBP in each TIA changed no phase figure by
more than 0.1 degree, so the TIA carries none, which keeps the load on the
follower loop small. The tia bench gives 86 to 88 degrees at the five corners
while receiving.
