Scal under a carrier after the DAC rescale
------------------------------------------

Scal is sized by the detector current that a -50 dBm carrier still causes with
Scal closed and the code held. At 1.5 um (1.3 kOhm at ss, 1.62 V) it read 0.16
LSB on the nominal die at both ss corners with the first rescaled DAC. When the
LSB was cut by about a quarter to put the signal near 3 LSB, the same current
became 0.22 LSB on the nominal die, and over 30 dies one die at each end of the
temperature range read 0.254 and 0.268 LSB, beyond the 0.25 LSB of the project
row scal_carrier.

Scal is now 1.8 um wide. The nominal die reads 0.159 LSB at ss, 85 C and 0.153
LSB at ss, -20 C, and the macro input rose by about 0.2 fF, to 61.8 to 64.7 fF
over the corners (`signoff sim signoff/bisquarewake.toml trim` and `tune`,
commit efa8bf0). Its charge once READY is high moves the gate by under 0.003 LSB.
