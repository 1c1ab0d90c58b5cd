Model step early in a mark
--------------------------

The model bench compares the model's baseband step with the whole chain's
after a 0.2 us mark at -50 dBm. With the TIA taken as the single pole of its AC
bandwidth, the model read 0.92 dB high at tt, 1.05 dB at ss, 85 C and 1.30 dB at
ss, -20 C. The TIA's output pole lies a few times above its first, so its step
starts late and a 0.2 us mark is judged where that delay still counts.

The bench now times the TIA's step on the transistors. It already steps the
test current at XS to time the comparator, and reads YS - YR at the mark's end
of that run against the AC transimpedance. The one pole that reaches the same
share at that time (0.40 us at tt against 0.35 us from the AC bandwidth) times
the model's step. With the same conversion the errors fell to 0.08 dB, -0.06 dB
and 0.37 dB at the same three corners. The sensitivity keeps the AC pole, since
at the decision instant both poles have settled.

These runs were made with `signoff sim signoff/bisquarewake.toml model` at each
corner, outside CI, while the conversion still came from a block run of the
detectors (see the note on the carrier's phase in the model bench).
