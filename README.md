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

Every figure below comes from the schematic netlists (no part is drawn yet), from the run
`signoff run signoff/bisquarewake.toml` at commit 7bc3627 (spec/values.csv of that run), unless a note says
otherwise. The model is not built, so no figure is from the model.

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| 6-bit pattern at -55 dBm, typical | 6 bits | 3 bits | 3 bits | tt | unmet, pending |
| 6-bit pattern at -50 dBm, every corner | 6 bits | 3 bits | 3 bits | all five | unmet, pending |
| Receive current, 1.8 V, 27 C | at most 15 uA | 8.15 uA | | tt | met |
| Receive current, stretch | at most 8 uA | 8.15 uA | | tt | missed (stretch) |
| TIA phase margin | at least 60 deg | 87.3 deg | 86.9 deg | ss_cold | met |
| Trimmed threshold above the no-input level | at least 1 LSB | 1.65 LSB | 0.64 LSB | ss_hot, one sample | unmet, pending |
| Signal at -55 dBm above the threshold | at least 0 LSB | 0.96 LSB | -0.97 LSB | ss_cold, one sample | unmet, pending |
| Sequencer code against a slow sweep | within 1 LSB | 0 LSB | -1 to 1 LSB | ss samples | not judged, pending |
| Sensitivity at BER 1e-3 (model) | at most -55 dBm | | | | model not built |
| Model against transistors | within 1.5 dB | | | | model not built |
| Logic bench failures | 0 | 0 | | | met |
| Unknown outputs after reset | 0 | 0 | | | met |
| Route violations, OpenROAD | 0 | 0 | | | met |
| Setup slack, 5% derate | at least 0 ns | 44.4 ns | | slow corner | met |
| Hold slack, 5% derate | at least 0 ns | 0.098 ns | | fast corner | met |

The trim rows are measured, but 32 of the 60 samples fail the trim bench's own check that its parts agree within
0.05 LSB, so the rows are not judged. The figures above come from every sample's printout in that run.
The whole-receiver rows miss because a mark leaves the detector gate about 0.3 mV high for tens of microseconds
(see the note on spaces read high after a mark). `signoff/pending` lists every unmet row with its reason.

| Project row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| Detector minus replica current at V_X (DR2) | -110 to -15 nA | -53.6 nA | -86.2 nA | ff_hot | met |
| Scal on-resistance at the bias point (DR6) | at most 300 Ohm | 253 Ohm | 570 Ohm | ss_cold | unmet, pending |
| Noise referred to the detector current, 10 Hz to 500 kHz (.noise, an estimate) | at most 1.2 nA | 1.41 nA | 1.46 nA | ff_cold | unmet, pending |
| Transimpedance peaking just above the trip | at most 3 dB | 0.003 dB | 1.42 dB | ss_cold | met |

The two noise rows come from `signoff sim signoff/bisquarewake.toml noise` at commit 29b4a40.

Measured at ss, 1.62 V, 85 C: the detector signal at -55 dBm is 6.6 to 7.4 nA over the 30 samples (trim bench,
50 carrier cycles). The spread of the no-input trip code gives an offset sigma of about 19 nA, a ratio of 0.37.
The noise is 1.33 nA.

CPU time of one run of each bench (single-threaded, on a loaded 8-core machine, the same sign-off run):

| Bench | Runs in a sign-off | Minutes per run |
|---|---|---|
| receive | 6 | 21 to 22 |
| trim | 65 | 0.8 to 1.6 |
| tia | 5 | 0.3 to 1.3 |
| noise | 5 | 0.3 to 1.0 |
| det_core | 5 | under 0.1 |
| logic | 1 | 0.5 |
| flow | 1 | 5.3 |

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

`.ci/run` installs the packages that these need and calls `make test`. The spec check of a whole sign-off took
31 minutes on 8 cores.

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
