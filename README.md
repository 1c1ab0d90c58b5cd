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

Every figure below comes from the schematic netlists (no part is drawn yet). The model is not built, so no figure is
from the model. The whole-receiver rows come from `signoff sim signoff/bisquarewake.toml receive --corner C` (one run
a corner, -50 dBm, and -55 dBm at typical), the trim figures from `signoff sim signoff/bisquarewake.toml trim
--samples 0` on the nominal die of each corner, and the TIA and noise rows from `signoff sim
signoff/bisquarewake.toml noise det_core tia tune`, all at the design of commit 4ebff44. The logic and flow rows
come from the run `signoff run signoff/bisquarewake.toml` at commit 7bc3627, and their sources have not changed
since. The trim rows over 30 mismatch samples are judged by the whole sign-off, whose printout names each sample.

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| 6-bit pattern at -55 dBm, typical | 6 bits | 6 bits | | tt | met |
| 6-bit pattern at -50 dBm, every corner | 6 bits | 6 bits | 6 bits | all five | met |
| Receive current, 1.8 V, 27 C | at most 15 uA | 8.30 uA | | tt | met |
| Receive current, stretch | at most 8 uA | 8.30 uA | | tt | missed (stretch) |
| TIA phase margin | at least 60 deg | 87.3 deg | 86.9 deg | ss_cold | met |
| Bias loop phase margin | at least 60 deg | | | | bench not built, pending |
| Trimmed threshold above the no-input level | at least 1 LSB | 1.64 LSB | 1.64 LSB | ss_cold, nominal die | not judged, pending |
| Signal at -55 dBm above the threshold | at least 0 LSB | 0.41 LSB | -0.13 LSB | ss_hot, nominal die | unmet, pending |
| Sequencer code against a slow sweep | within 1 LSB | 0 LSB | 0 LSB | four corners | ff_hot not judged, pending |
| Sensitivity at BER 1e-3 (model) | at most -55 dBm | | | | model not built |
| Model against transistors | within 1.5 dB | | | | model not built |
| Logic bench failures | 0 | 0 | | | met |
| Unknown outputs after reset | 0 | 0 | | | met |
| Route violations, OpenROAD | 0 | 0 | | | met |
| Setup slack, 5% derate | at least 0 ns | 44.4 ns | | slow corner | met |
| Hold slack, 5% derate | at least 0 ns | 0.098 ns | | fast corner | met |

Rb, the gate's bias resistor, rectifies the carrier and raises the detector gate during a mark. It is now a short
MOS of 14 kOhm to 32 kOhm (nominal over the corners), so with the board's 22 pF the rise settles within a bit and
adds to the signal, where the first 1 MOhm Rb held it for five bits and every space after a mark read high (see the
note on Rb's rectified shift settled within a bit). At the sampling point of the space after the pattern's two
marks the gate stands 13 uV above its quiet level at -55 dBm, typical, and 11 uV to 65 uV at -50 dBm over the
corners. The trim bench still reads the signal from a 60-cycle carrier, which holds the direct conversion alone, so
its signal figures are about half of the settled signal. `signoff/pending` lists every unmet row with its reason.

| Project row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| Detector minus replica current at V_X (DR2) | -110 to -15 nA | -53.6 nA | -86.2 nA | ff_hot | met |
| Scal on-resistance at the bias point (DR6) | at most 300 Ohm | 677 Ohm | 1.31 kOhm | ss_cold | unmet, pending |
| Noise referred to the detector current, 10 Hz to 500 kHz (.noise, an estimate) | at most 1.2 nA | 1.11 nA | 1.15 nA | ss_cold | met |
| Transimpedance peaking just above the trip | at most 3 dB | 0 dB | 0.76 dB | ss_cold | met |

The noise at ss, 1.62 V, 85 C is 1.08 nA: the detector pair 0.86 nA (0.68 nA of it flicker), the TIAs 0.52 nA, the
TIA supplies 0.25 nA, Rb 0.21 nA, the bias 0.17 nA and the DAC 0.15 nA. VB now reaches the detector gate through Rb
as fast as it reaches the replica gates, so its noise is common to both paths below a few hundred kHz. The macro
presents 62.7 fF to 65.8 fF at RFIN over the corners, and the series inductor is 30.3 nH, centred between them.

Over 30 mismatch samples in `.ci/run` on a clean clone of commit fccff84, 22 of the 30 samples at ss, -20 C and
10 of 30 at ss, 85 C failed the trim bench's 0.05 LSB agreement check, and two dies at 85 C lay outside the DAC
range, so the trim rows are not judged. Over the samples that printed figures, floor_margin_lsb is 1.10 to 2.62 at
-20 C and 0.65 to 2.66 at 85 C, signal_margin_lsb -0.81 to 0.89 and -0.64 to 1.58, and the SAR ends one code low in
3 of 30 and 12 of 28 dies. At ss, 85 C the 60-cycle signal is 5.3 to 6.6 nA (direct conversion alone), the offset
sigma over the 28 dies in range 20.4 nA (7.4 codes of 3.0 nA), and the LSB spreads by 6.6% sigma.

CPU time of one run of each bench in that run, single-threaded on 8 cores, read from the times of each run's files:

| Bench | Runs in a sign-off | Minutes per run |
|---|---|---|
| receive | 6 | 15.3 to 16.2 |
| trim | 65 | 0.7 to 1.0 |
| tia | 5 | 0.2 to 1.0 |
| noise | 5 | 0.2 to 0.3 |
| det_core | 5 | under 0.1 |
| logic | 1 | 0.4 |
| flow | 1 | 4.9 |

The whole of `.ci/run` took 25.2 minutes and 162 CPU-minutes there.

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

`.ci/run` installs the packages that these need and calls `make test`.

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
