# bisquarewake

bisquarewake is a 2.45 GHz on-off-keyed wake-up receiver for SKY130, delivered as a hard macro. It targets -55 dBm
at 250 kb/s on under 15 uA from a 1.62 to 1.98 V supply, over -20 to 85 C. An external series inductor resonates
with the pad and the macro input. The pad drives, DC-coupled, the gate of a common-source nfet_01v8 detector in
weak inversion. Its square-law current is compared with a matched replica's. Two shunt-feedback TIAs feed a
5-transistor OTA comparator with a current-starved output inverter. A strong-signal limiter clamps the detector's
TIA input in an overload and closes Scal in strong marks. Detector mismatch is many times the signal,
so each die calibrates its own threshold. A successive-approximation sequencer trims a 5-bit current-steering DAC
until the comparator trips with one LSB of current and a guard drawn from the detector path, and that trip code,
plus a static margin of MARGIN - 1 codes, is the threshold.

```
 antenna 25R - Cblock 22p - L (Q 35) - RFIN = G --+-- pad+ESD 75f (board)
                                                  +-- detector -- XS - TIA - YS --+
                        VB -- Rb -----------------+                               comparator - DOUT
                        VB -- Scal (CAL, limiter) +                               |
                        VB ----------------- replica -- XR - TIA - YR ------------+
                                     pedestal, DAC[4:0], cal offset
 IBIAS - bias_gen - VB, VBN, VBP            sar_sequencer - CAL, DAC, READY, SO
```

## Results

det_core is drawn (`layout/det_core.tcl`) and every bench simulates it extracted, capacitance only; the other
blocks are their schematics, with an estimated wire load on every net outside the drawn core. The sensitivity and
the model's agreement come from the error and noise model (`model/`), whose parameters the `model` bench takes
from runs of the receiver at each corner. The figures come from the sign-off in a clean-clone run of `.ci/run` at
commit d4fa25a, whose trim rows hold 30 mismatch samples at each slow corner. The datasheet (`doc/datasheet.rst`)
gives the model's figures at every corner.

| Row | Limit | Typical | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| Sensitivity at BER 1e-3, marks at the highest and spaces at the lowest trimmed threshold | at most -55 dBm | not reached up to -50 dBm | not reached up to -50 dBm | tt, ss_hot, ff_hot | model | met only at ss_cold (-55.20 dBm) and ff_cold (-55.37 dBm), pending |
| Sensitivity, stretch | at most -62 dBm | not reached up to -50 dBm | not reached up to -50 dBm | tt, ss_hot, ff_hot | model | not measured (stretch) |
| Model against transistors, step at -50 dBm | within 1.5 dB | -0.91 dB | -1.01 dB | ff_hot | model | met |
| 6-bit pattern at -55 dBm, typical | 6 bits | 6 bits | | tt | transistors | met |
| 6-bit pattern at -50 dBm, every corner | 6 bits | 6 bits | 6 bits | all five | transistors | met |
| Receive current, 1.8 V, 27 C | at most 15 uA | 12.99 uA | | tt | transistors | met |
| Receive current, stretch | at most 8 uA | 12.99 uA | | tt | transistors | missed (stretch) |
| TIA phase margin | at least 60 deg | 86.9 deg | 86.4 deg | ss_cold | transistors | met |
| Bias loop phase margin | at least 60 deg | 64.0 deg | 60.9 deg | ff_cold | transistors | met |
| Trimmed threshold above the no-input level in current, 30 dies | at least 1 LSB | | 1.15 LSB | ss_cold | transistors | met |
| Signal at -55 dBm above the threshold, 30 dies | at least 0 LSB | | 0.54 LSB | ss_hot | transistors | met |
| Sequencer code against a slow sweep, nominal die | within 1 LSB | 0 LSB | 0 LSB | all five | transistors | met |
| Logic bench failures | 0 | 0 | | | logic | met |
| Unknown outputs after reset | 0 | 0 | | | logic | met |
| Route violations, OpenROAD | 0 | 0 | | | flow | met |
| Setup slack, 5% derate | at least 0 ns | 44.2 ns | | slow corner | flow | met |
| Hold slack, 5% derate | at least 0 ns | 0.091 ns | | fast corner | flow | met |

| Project row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| Receive pattern 011000 at -20 dBm after self-calibration (DR53, DR57) | 6 bits | | 6 bits | ss_hot | met |
| Detector minus replica current at V_X, drawn core (DR2) | -110 to -15 nA | -53.1 nA | -25.4 nA | ss_cold | met |
| Detector current under -50 dBm with Scal closed, 30 dies (DR27, DR31) | within 0.25 LSB | | 0.060 LSB | ss_cold | met |
| Gate shift from Scal's charge once READY is high, 30 dies (DR27) | within 0.1 LSB | | -0.016 LSB | ss_hot | met |
| Least threshold above the no-input level that each die's DAC steps and offset leave at any trip code, 30 dies (DR68) | at least 1 LSB | | 1.12 LSB | ss_cold | met |
| No-input code of the nominal die (DR19, DR28, DR40) | 14 to 16 | 15.50 | 14.46 | ss_cold | met |
| Noise referred to the detector current, 10 Hz to 500 kHz (.noise, an estimate) | at most 1.2 nA | 1.12 nA | 1.17 nA | ff_cold | met |
| Transimpedance peaking just above the trip | at most 3 dB | 0 dB | 0.08 dB | ss_cold | met |

The model judges marks at the nominal die's highest trimmed threshold (one LSB of quantisation, the calibration
offset of 1.16 to 1.17 LSB, which holds MARGIN's one LSB, and three sigmas of the calibration's decision spread)
and spaces, with the memory that earlier marks leave, at its lowest (the offset less three sigmas), with the
comparator's delay at that overdrive (1.59 to 1.73 us, measured on the transistors) taken from the 3.5 us sampling
point. The memory comes from the chain's measured response to a current step from VB into G, so VB's diode and the
TIA are in it (see the note on the memory in the spaces judged at the lowest threshold): 15% to 18% of Rb's shift
is still there at the next decision. So judged, it meets -55 dBm at ss_cold (-55.20 dBm) and ff_cold (-55.37 dBm),
and at tt, ss_hot and ff_hot the error rate reaches 1e-3 at no power up to -50 dBm, the highest at which the model
was checked against the transistors: at -55 dBm the spaces err 2.1e-3, 5.6e-3 and 6.7e-3 of the time at the lowest
threshold. At -50 dBm they err 0.24 to 0.40 of the time there at every corner, so at ss_cold and ff_cold too the
error rate rises above 1e-3 again before -50 dBm. The tail's budget of 0.65 us at 85 C in the architecture's gate
bias budget, which is meant to remove that memory, is not yet met.

Judged as before, marks and spaces at the highest threshold, the nominal die reaches -54.77 dBm at tt, -55.22 dBm
at ss_cold, -53.75 dBm at ss_hot, -55.42 dBm at ff_cold and -54.05 dBm at ff_hot, against -54.94, -55.33, -53.91,
-55.58 and -54.20 dBm at commit 97d138c, 0.11 to 0.17 dB less. Of that, 0.02 dB at every corner is the calibration
offset, 1.16 to 1.17 LSB with its whole unit against one code and 0.15 LSB before (the CI runs at commits 9de559e
and d4fa25a), 0.03 dB at ss_hot is the circuit's change at commit e199659, the limiter, VB's four units and the
wider Scal together (the same model on the circuit of commit 42d5881, run by hand at ss_hot, gave -55.19 dBm at the
average threshold against -55.16 dBm at commit 9de559e), and the rest is the model's measured response to Rb's
shift in place of a single pole. At 85 C the -55 dBm signal at the decision instant is 2.5 to 2.7 LSB, against a
highest threshold of about 2.5 LSB that the 1 LSB floor, one LSB of quantisation and the guard set, so the row is
out of reach with the 5-bit DAC. The eleven recorded attempts before are in the design notes on the sensitivity at
the slow and hot corners, on the DAC reference, on the calibration offset and the threshold's guard, and on Rb's
spread over dies. The model bench runs its carriers with the largest time step a hundredth of a carrier period (see
the note on the time step of the carrier runs). The model states no error rate above -50 dBm; the upper end of the
input range is the receive bench's (see Strong input below).

While CAL is high the calibration sinks one DAC unit and a guard of eight units in series from the detector path,
1.16 to 1.17 LSB over the corners (the model bench). The trip code r + 1 therefore stands a whole LSB of current
and the guard above the no-input level, and it is the threshold code at MARGIN 1 (r + MARGIN). No DAC step stands
between the floor and the threshold, so the binary DAC's short steps at its major carries (0.45 to 1.50 LSB from 15
to 16 over 30 dies at ss_cold) do not reach the floor row (see the note on the short DAC step at a major carry
under the threshold). The final checks of r and r + 1 are each a majority of 63 comparator samples, so a
calibration takes about 195 us. The model counts 0.18% to 0.54% of calibrations that the detectors' flicker leaves
less than 1 LSB above the floor, which the noiseless trim rows do not see (listed in `signoff/pending`).

The DAC's units stand above a diode of 73 units by a ratio of matched res_xhigh_po segments times gate voltages,
and the pedestal is 58 units on a lower tap of that divider (see the note on the DAC reference set by a ratio of
resistors). The LSB is 6.58 nA at ss_cold and 4.61 nA at ss_hot and moves by at most 2.8% between the poly
resistor corners. The nominal die's no-input level lies at code 14.46 to 15.50 over the five corners.

Rb, the gate's bias resistor, is an nfet of 3 um by 0.28 um, 27 to 35 kOhm (nominal over the corners), so its
rectified shift of the gate settles in about a microsecond with the board's 22 pF and adds to the signal. The
trim bench and the model bench add that settled part to the direct conversion of a short carrier run, from the
current that Rb draws through the blocking capacitor (see the note on the trim signal from Rb's settled shift).
The receive bench sends the pattern 011000, and the gate's shift after its two marks at -50 dBm is at most
0.133 LSB (ss_cold), against 0.248 LSB before VB was drawn as four detector units.

Over 30 dies at ss, 1.62 V the settled -55 dBm signal is 11.1 to 14.4 nA at 85 C and 18.8 to 24.4 nA at -20 C, and
Rb spreads from 23.9 to 34.3 kOhm and from 29.1 to 47.3 kOhm. The no-input level has a sigma of 4.74 codes (21.9
nA) at 85 C and 4.05 codes (26.8 nA) at -20 C, so the 15 codes either side of the centre span 3.16 and 3.70 sigmas,
and all 60 dies lie within the DAC range (codes 6 to 25). The LSB, the DAC's full scale over 31, differs between
dies by 1.4% and 1.7% sigma, against a budget of 3%. The threshold stands 1.16 to 2.16 LSB of current above the
floor at 85 C and 1.15 to 2.24 LSB at -20 C, with the calibration offset 1.12 to 1.24 LSB on the same dies. The SAR
ends one code below the slow sweep on 9 of 30 dies at 85 C and 3 of 30 at -20 C, because its final checks decide 4
to 66 us after each code step and the sweep reads each code at 3.9 us. The macro presents 62.5 fF to 65.4 fF and
30.0 to 38.6 uS at RFIN over the corners (the tune bench, which CI does not run, by `signoff sim` at each corner at
commit ecf4751), 0.4 fF above the 65 fF budget at ff_cold since Scal is 3.6 um wide for the limiter (listed in
`signoff/pending`), and the series inductor of 30.37 nH is the centre between them. Rb is still 36 of those 37 to
38 uS, about 1.3 dB of sensitivity (pending). The sequencer draws 0.52 uA with its clock gated (the flow bench's
figure on the routed netlist), which the receive bench does not include.

No block is self-biased. Every bias current comes from the 1 uA IBIAS reference through bias_gen's nfet mirrors.
The VBP loop (a pfet unit, its drain node with CLOOP and an nfet follower) is a negative-feedback regulator whose
leg and pull-down currents are mirrored from IBIAS, so it has no zero-current state. The `bias` bench opens it
inside the whole receiver, with all 50 VBP gates at their operating points.

The corner crossings (slow and fast transistors against the opposite poly resistors and MIM capacitors, and fast
devices at the low supply) were run outside CI with `make crossings` at commit c94bb36 (see Corner crossings), and
every row was met there. `make range` ran 30 dies at ff_cold at that commit, and none was out of the DAC range.
Neither was run again after the calibration offset, the final checks and Rb changed at commit 97d138c, nor after
the calibration offset took its whole unit, which `signoff/pending` lists. `signoff/pending` lists every unmet row
with its reason.

### Strong input

A strong-signal limiter (`xschem/limiter.sch`) closes Scal once YS stands n U_T ln 2 (20 to 30 mV) above YR or XS
falls more than n U_T ln 3 below XR, and then clamps XS with about 190 times its sensor's excess, so that a strong
mark neither collapses XS nor leaves G's shift in the spaces after it. Scal's gate has 0.5 pF, which lets the loop
settle within a few cycles of a -20 dBm mark; with 0.25 pF it relaxed at about 1 MHz through the marks (see the
notes on the limiter and on its relaxation). CAL still closes Scal fully, and Scal's gate falls below 0.2 V 6.2 us
after CAL opens at ss, 85 C, before READY rises. The project row strong_input, the receive pattern 011000 at
-20 dBm at ss, 85 C after self-calibration, read 6 of 6 bits in the clean-clone CI run at commit d4fa25a, with DOUT at
15 mV at the decision of the first space after the marks and G - VB at -0.0, 2568.5, 1544.0, -2.5, -8.9 and 0.5 uV
at decisions 0 to 5. The receive deck does not print its code. The trim bench's nominal die at ss_hot calibrates to
code 17, 2.10 LSB of current above its floor, where on the circuit of commit 9de559e it took code 16, 1.08 LSB
above it (the trim bench at commit 86d964d). At commit 9de559e the first space after the marks read high (DOUT
1.29 V at its decision): G was back within about 12 uV of VB 0.5 us after the marks, but YS - YR needed about 2 us to
come back below the threshold and the comparator's first stage, at 0 V in a mark, about 1.7 us more. The limiter
did not change between the two runs, so a die whose threshold stands near its floor is not shown to read that
space, which `signoff/pending` lists.

`make strong` runs the same pattern at -40, -30 and -20 dBm at every corner. It was last run at commit 9de559e,
before the calibration offset took its whole unit. Its own run there (`STRONG_JOBS=4`, at the lowest priority
beside the CI run) reached the receive bench's 90-minute limit on its first four runs, so each corner and power was
run by `signoff sim signoff/bisquarewake.toml receive` of the same bench at the same commit, and ss_hot at -20 dBm
is the CI run at that commit. The table gives the bits right, the bits in error (0 to 5 of the pattern 011000) and
G - VB at each decision in uV. Every run but the CI row's read the pattern without an error.

| Corner | Power | Bits right | Bits in error | G - VB at decisions 0 to 5 (uV) |
|---|---|---|---|---|
| tt | -40 dBm | 6 of 6 | none | -0.0, 72.0, 2248.4, -2.4, -0.3, 0.0 |
| tt | -30 dBm | 6 of 6 | none | -0.0, 42.6, 1177.0, -8.5, -0.5, -0.0 |
| tt | -20 dBm | 6 of 6 | none | -0.0, 331.4, 470.1, -12.4, -1.4, -0.0 |
| ss_cold | -40 dBm | 6 of 6 | none | -0.0, 3179.5, 1931.2, -0.9, -2.9, 0.6 |
| ss_cold | -30 dBm | 6 of 6 | none | -0.0, 911.4, 889.8, -8.8, -3.2, 0.6 |
| ss_cold | -20 dBm | 6 of 6 | none | -0.0, 2235.8, 2237.5, -6.3, -6.6, 0.7 |
| ss_hot | -40 dBm | 6 of 6 | none | -0.0, 8041.9, 2791.6, 5.6, -5.3, 0.7 |
| ss_hot | -30 dBm | 6 of 6 | none | -0.0, 172.9, 1255.3, -1.4, -6.6, 0.6 |
| ss_hot | -20 dBm | 5 of 6 | 3 | -0.0, 2474.3, 1537.6, -3.6, -9.6, 0.4 |
| ff_cold | -40 dBm | 6 of 6 | none | -0.0, 53.8, 1563.4, -2.5, -0.1, -0.0 |
| ff_cold | -30 dBm | 6 of 6 | none | -0.0, 1035.6, 1006.6, -9.9, -0.2, -0.0 |
| ff_cold | -20 dBm | 6 of 6 | none | -0.0, 198.1, 365.7, -13.3, -0.4, -0.0 |
| ff_hot | -40 dBm | 6 of 6 | none | -0.0, 223.9, 2488.6, 3.3, -0.1, -0.0 |
| ff_hot | -30 dBm | 6 of 6 | none | -0.0, 2595.0, 1515.1, -7.0, -0.3, -0.0 |
| ff_hot | -20 dBm | 6 of 6 | none | -0.0, 609.0, 599.9, -12.4, -0.9, -0.0 |

### CPU time

Wall time of each run of each bench in the clean-clone CI run at commit d4fa25a, with all 8 cores busy (one
ngspice thread a run, so about its CPU time; read from the first and last file times of each run's folder), beside
the run at commit 97d138c on an earlier host:

| Bench | Runs in a sign-off | Minutes per run | Minutes in all | At 97d138c, minutes per run |
|---|---|---|---|---|
| receive | 7 (five at -50 dBm, one at -55 dBm, strong_input at -20 dBm) | 14.7 to 16.1 | 109.0 | 12.0 to 12.8 (6 runs) |
| trim | 65 | 0.99 to 1.34 | 74.2 | 1.05 to 1.32 |
| model | 5 | 2.90 to 3.28 | 15.2 | 1.9 to 2.2 |
| noise | 5 | 0.67 to 0.95 | 3.9 | 0.4 to 0.6 |
| tia | 5, and 5 more for its planted fault | 0.13 to 0.21 | 0.8 | 0.1 to 0.2 |
| bias, det_core | 5 each, and det_core 5 more for its planted fault | under 0.1 | | under 0.1 |
| logic | 1, and 1 more for its planted fault | 0.83 | 0.8 | 0.8 |
| flow | 1 | 3.2 | 3.2 | 3.9 |

That run of `.ci/run` took 39.2 minutes and 209.5 CPU-minutes (12485 s user, 88 s system, by `/usr/bin/time`),
with nothing else running on the host, against the 200 allowed, which `signoff/pending` lists. A second clean-clone
run at commit ca82b9b and a third at commit 1fc8a9b, whose figures were the same, took 38.8 and 43.7 minutes and
192.9 and 228.5 CPU-minutes. The receive runs
cost about a fifth more than at commit 97d138c, for the limiter and VB's four units, and the strong-input row adds
a seventh; the model bench adds a carrier-free 14 us current step at each corner. The last receive run, at
-20 dBm, ran alone for its final 20 minutes.

## Sign-off

The project is signed off by `signoff`, a required tool that is installed on the build machine and is not part of
this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending` with its reason. The configuration `signoff/bisquarewake.toml` includes the
locked limits of the specification unchanged and judges the whole receiver. `signoff/det_core.toml` judges the drawn
core alone: DRC, LVS and the detector minus replica current at V_X at the five corners.

## Commands

| Command | What it does |
|---|---|
| `make typical` | builds everything, then runs the whole receiver at typical (-50 and -55 dBm) and prints its figures |
| `make test` | builds everything, runs the unit tests, then `signoff run` on `signoff/det_core.toml` and on `signoff/bisquarewake.toml`, and prints `signoff/pending` |
| `make crossings` | runs each block's shortest bench without mismatch at the corner crossings of `benches/crossings.toml`, outside CI (about 20 CPU-minutes) |
| `make range` | runs the trim bench on 30 dies at ff_cold, outside CI, and counts the dies out of the DAC range |
| `make strong` | runs the receive bench at -40, -30 and -20 dBm at every corner, outside CI, and prints the bits read and G - VB at each decision (15 runs of about 15 to 20 CPU-minutes each, by the CI run at commit d4fa25a; a run past the bench's 90-minute limit fails) |
| `make plots` | renders the drawn core to `doc/det_core_layout.png` and the datasheet's plots from the last sign-off run (`SIGNOFF_RUN`, by default `build/signoff/bisquarewake`); the receive and loop-gain plots rerun their sign-off decks with waveforms written, about 15 CPU-minutes |
| `make yield` | runs the model bench at the five corners and the yield sweep over dies drawn from the trim rows of the last sign-off run (`TRIM_RUNS`), outside CI |

`.ci/run` installs the packages that these need and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: det_core, gate_bias, bias_gen, tia, trim_dac, comparator, limiter |
| `layout/` | the Magic script that draws det_core, and its plot script |
| `spice/` | the analog top level `wake_rx` |
| `rtl/` | the calibration sequencer in SystemVerilog |
| `benches/` | ngspice decks, the trim, model and logic bench commands, and the d_cosim wrappers |
| `model/` | the error and noise model, and the yield sweep |
| `tests/` | pytest cases for the measurement code; SystemVerilog testbenches in `tests/logic/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, and the plot generator with its plots |
