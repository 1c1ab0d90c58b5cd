Slow output edge of the starved inverter
----------------------------------------

The first output stage placed a pfet_01v8 switch (gate on the OTA output)
between an eight-unit string and the output. At ss, 1.62 V, 85 C and at ss,
1.62 V, -20 C the switch was barely on, which moved the inverter threshold
and left a systematic offset of 1 mV to 2 mV, so a rising decision at 0.75 mV
never came. With a low-threshold switch the offset fell below 0.3 mV, but the
falling edge took up to 8 us, because the string's bottom node followed the
output and its channel charge loaded it.

The switch (pfet_01v8_lvt, W 1 um, L 1 um) now sits at VDD with the string
below it, the strings had six units (tail 0.32 uA, inverter 0.16 uA, later about 0.25 uA and 0.13 uA from the comparator's own bias leg), and the
mirror and inverter nfets are W 2 um, L 2 um. The comparator bench gives 1.8 us
to 2.5 us at 0.75 mV and 1.0 us to 1.5 us at 2 mV over the five corners.
