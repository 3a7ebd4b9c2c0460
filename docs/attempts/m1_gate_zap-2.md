# m1_gate_zap, attempt 2 of 3: a 20 mm clamp NMOS

Change tried: the clamp NMOS doubled to 20 mm, in a PS-only copy of
`zapin` at ss_hot (scratch folder, schematic with single rfmode
instances).
Result: 4.52 V against 4.76 V, 0.24 V better for twice the clamp's area
and leakage. The rail still peaked at 2.41 V early in the 3 ns edge, and
the diode branch (junction drop plus 1.3 ohm at 1.29 A) carried 2.1 V.
Not adopted.
