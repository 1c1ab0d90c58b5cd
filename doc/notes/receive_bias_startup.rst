Calibration during bias start-up
--------------------------------

The first whole-receiver runs calibrated 6 us and then 30 us after the supply
ramp. The sequencer returned threshold code 9 against a slow-sweep trip code of
17, and later code 17 against 17 with the calibration's own reading at code 16
1.5 LSB away from the sweep's. A run with the code held showed the cause. VBP
slews its gate load (about 50 pfet units in the TIAs and the DAC) and settles
near 50 us after VDD. VB follows it, and closing Scal early also charges the
board's 22 pF DC-block capacitor from VB. YR - YS settles to its final value
50 us after VDD and then stays within 0.01 mV.

A calibration request must therefore come at least 100 us after VDD reaches
its level, which the datasheet states. The receive and trim benches request
calibration at 100 us. The trim bench's fixed-code check (DR5) is what caught
the unsettled calibration.
