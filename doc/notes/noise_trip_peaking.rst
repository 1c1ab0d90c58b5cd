Transimpedance peaking near the comparator trip
-----------------------------------------------

With the sequencer outputs at code 16 and no test current, the noise bench at
tt, 1.8 V, 27 C showed a differential transimpedance peak of 27 to 30 dB near
70 kHz, and 4.4 nA of input-referred noise from 10 Hz to 500 kHz. At that
point the detector current lay 0.6 nA above the comparator's trip. Stepping
the test current at XS showed the peak only while DOUT is high and short of
the rail (1.4 to 1.7 V). It reached 29 dB at 0.3 nA above the trip, 10 dB at
1.6 nA and 3.6 dB at 3.6 nA, and was absent below the trip. At 56 kHz VBP moved
by 0.58 V for each uA drawn from XS.

A 1 nF capacitor from VBP to VDD, added for diagnosis only, moved the peak to
18 kHz and left a single-pole response of 440 kHz above it. The loop therefore
runs through VBP and the follower loop of bias_gen. The dependence on DOUT
points to the comparator's current-starved output stage, whose pfet string
takes its gate from VBP through the comparator's bias filter. VBP also sets
the pfet load of Y in both TIAs, which closes the loop without passing through
the TIA input devices. The tia bench opens its loops at the input gate, so it
does not see this loop.

The comparator now takes its bias from a leg of its own fed from VBN (see the
note on the comparator's output stage kicking VBP), so this loop no longer
closes through VBP. The peaking near the trip fell from 24.4 dB to 0.01 dB at
typical and from 9.4 dB to 2.88 dB at ss, 1.62 V, -20 C, in the comparator's
own wrapper runs. The remaining 2.88 dB lies near 140 kHz and is not traced yet.
The bench takes its noise figures with the detector current 10 nA below the
trip (receiving without carrier), prints noise_near_trip_na at 1 nA above the
trip, and prints transimpedance_peaking_near_trip_db, the largest peaking at
-1, 0, 0.3, 1 and 3 nA from the trip.
