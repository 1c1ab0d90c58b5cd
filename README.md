# bisquarewake

bisquarewake is a 2.45 GHz on-off-keyed wake-up receiver for SKY130, delivered as a hard macro. It targets -55 dBm
at 250 kb/s on under 15 uA from a 1.62 to 1.98 V supply, over -20 to 85 C. An external series inductor resonates
with the pad and the macro input. The pad drives, DC-coupled, the gate of a common-source nfet_01v8 detector in
weak inversion. Its square-law current is compared with a matched replica's. Two shunt-feedback TIAs feed a
5-transistor OTA comparator with a current-starved output inverter. Detector mismatch is many times the signal,
so each die calibrates its own threshold. A successive-approximation sequencer trims a 5-bit current-steering DAC
until the comparator trips, then adds a static margin in LSBs.

```
 antenna 25R - Cblock 22p - L (Q 35) - RFIN = G --+-- pad+ESD 75f (board)
                                                  +-- detector -- XS - TIA - YS --+
                        VB -- Rb -----------------+                               comparator - DOUT
                        VB -- Scal (CAL) ---------+                               |
                        VB ----------------- replica -- XR - TIA - YR ------------+
                                     pedestal, DAC[4:0], cal offset
 IBIAS - bias_gen - VB, VBN, VBP            sar_sequencer - CAL, DAC, READY, SO
```

## Results

RESULTS_TABLE

## Sign-off

The project is signed off by `signoff`, a required tool that is installed on the build machine and is not part of
this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending` with its reason. The configuration is `signoff/bisquarewake.toml`, which
includes the locked limits of the specification unchanged.

## Commands

| Command | What it does |
|---|---|
| `make typical` | builds everything, then runs the whole receiver at typical (-50 and -55 dBm) and prints its figures |
| `make test` | builds everything, runs the unit tests, then `signoff run` on the whole configuration, and prints `signoff/pending` |

`.ci/run` installs the packages that these need and calls `make test`. A whole sign-off takes about
CI_MINUTES minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: det_core, gate_bias, bias_gen, tia, trim_dac, comparator |
| `spice/` | the analog top level `wake_rx` |
| `rtl/` | the calibration sequencer in SystemVerilog |
| `benches/` | ngspice decks, the trim and logic bench commands, and the d_cosim wrappers |
| `tests/` | pytest cases for the measurement code; SystemVerilog testbenches in `tests/logic/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
