Input tank damped by the time step
----------------------------------

The first whole-receiver run at typical gave only 4 nA of detector signal at
-55 dBm. In transient the gate carried 5.7 mV peak, while an AC run of the same
netlist gave a tank gain of 11.1 (8.8 mV). With ngspice's default truncation
tolerance (trtol 7) the step grows on the carrier until the trapezoidal
integration loses about 40% of the tank's amplitude. A maximum step of 20 ps
gave 9.1 mV peak and 11.4 nA, but took four times as long.

Every bench now runs with trtol=1 (the [spice] options of the sign-off
configuration). The same run then gave 9.06 mV peak and 11.5 nA, within 1% of
the 20 ps run, in a quarter of its time, and the step still grows where no
carrier is on.
