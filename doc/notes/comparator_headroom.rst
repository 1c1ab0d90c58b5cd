Tail out of headroom with a pfet_01v8 input pair
------------------------------------------------

A pfet_01v8 pair of W 8 um and L 1 um needs 0.96 V to 1.01 V of source-gate
voltage at 0.1 uA (its threshold is near 1 V). With inputs at 0.57 V at ss,
1.62 V, -20 C, the tail node sits at 1.56 V and the tail string is left with
60 mV, where it needs about 0.35 V.

The pair is now pfet_01v8_lvt, W 8 um and L 1 um, with its bulk on the tail
node. It needs 0.63 V at ss, 1.62 V, -20 C, and the comparator bench decides
0.75 mV within 2.3 us with inputs from 0.4 V to 0.7 V at that corner.
