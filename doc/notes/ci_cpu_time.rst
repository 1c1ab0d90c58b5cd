Sign-off over its CPU budget
----------------------------

The clean-clone CI run at commit 01c052c took 204 CPU-minutes against the 200
allowed for ``.ci/run``. The six receive runs took 107 of them and the 65 trim
dies 77, about 71 s each.

A receive run spends nearly all its time in the marks. Stopped at the start of
the pattern (173 us) the tt, -50 dBm deck took 18 s. One 4 us mark added
354 s, with 41 000 accepted steps a microsecond (16.7 a carrier cycle), a
quarter as many rejected, and 2.9 Newton iterations a step. The step is held
by the truncation error of the tank's RF charge against reltol. The following
were each run on that one mark:

- ``bypass=1`` cut the time by a quarter, but bit 0 read low and the gate's
  quiet offset moved from -0.02 uV to -1.56 uV, so device bypass is not used.
- Gear integration took 53% longer.
- ``chgtol`` ten times larger, ``newtrunc`` and ``trtol=7`` gave the same steps
  to the last one, since the charge tolerance is not the limit and XSPICE holds
  trtol at 1.
- KLU and Sparse 1.3 took the same time.
- ``reltol=2e-3`` cut the steps by 22%. It was not taken, because the gate's
  shift after a run of marks is a few microvolts.
- Without the bias and Scal copy that printed scal_ohm the figures were the
  same to every digit.

The receive pattern is now 011000 instead of 101100. Two marks still hold every
transition and the run of two marks after which the gate's shift is read, and
they cut the carrier from 12 us to 8 us. The mark that followed a single space
is no longer in the pattern. scal_ohm moved to the ``bias`` bench, whose
operating point now holds the same copy.

The trim bench swept all 32 codes twice (208 us of its 464 us). trim_cosim now
places a window of 10 codes from six below the trip code r + 1 that the
calibration found, clamped to the DAC range, and the bench reads the window's
first and last codes from the DAC pins. The reading at code 16 between the
sweeps stays, so the three readings of the drift check are kept. A sweep whose
trip falls outside its window fails the die. At ss, 85 C the 30 dies gave the
same threshold codes, trip codes and SAR errors as before, die by die. Floor
margins moved by at most 0.035 LSB and signal margins by at most 0.044 LSB,
with mean shifts below 0.005 LSB. The board current is an average over 100
carrier cycles of an RF current over a thousand times larger, so it moves with
where the steps fall, and the fine level moves with the servo's dither. The same die ran in 57 s
against 75 s, both with other runs on the machine.

The clean-clone CI run at commit d94ea52 then took 195.5 CPU-minutes, with
receive runs of 15.2 to 16.5 minutes and trim dies of about 70 s. Both took
longer than when timed alone, since a run slows by up to a fifth when every
core is busy. The TIA and noise benches were next. Both found the comparator's
trip by a DC sweep of a test current with hundreds of points, and every point
near the trip needed gmin stepping. The TIA bench now steps 5 nA, since YR - YS
is linear in the current, and the noise bench narrows in three sweeps (20 nA,
1 nA, then 50 pA over 2 nA). Their printed figures stayed the same to four
digits at tt and ss, 85 C, and a TIA run took 10 s instead of 93 s.

The clean-clone CI run at commit c687de8, with the DAC's reference diode and
pedestal drawn as 73 and 58 separate unit devices, took 286.6 CPU-minutes and
46 minutes. The separate units raised the receiver's transistor count by about
half, so a receive run took 20 to 21 minutes and a trim die 1.6 to 2.2 minutes,
against about 15 minutes and 1.3 minutes before. The model bench's carrier runs
at a hundredth of a carrier period also took its run from 1.5 to 3.5 minutes.
The diode and the pedestal are now each one unit device with a multiplier
(mult=73 and mult=58), which ngspice simulates as the separate units: at ss,
-20 C one device with mult=73 and 73 separate units carried the same current
to eight digits, and the DAC's trip codes and LSB at the five corners were the
same to four. The planted bias fault now runs the DC detector bench instead of
the model bench.

The clean-clone CI run at commit 09b16ba then took 208.8 CPU-minutes and 29
minutes, with receive runs of 15.7 to 16.3 minutes and trim dies of 1.2 to 1.7
minutes, against 11.7 to 12.2 and 0.9 to 1.1 at commit 90dc0fb. A trim die at tt
alone, four runs at a time, took 66.8 s with the earlier reference and no wire
loads, 68.7 s with the wire loads, and 75.7 to 78.8 s with the new reference.
Without the two MIM capacitors on the reference's taps it took 71.7 s, with the
taps' res_xhigh_po segments drawn as res_high_po 70.6 s, and with the stacked
diodes as one finger 76.4 s. The capacitors were taken out. The res_xhigh_po
segments stay, since res_high_po of the same value would be about eight times
as long.

