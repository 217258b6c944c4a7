* deliberate test input: a capacitor line without its value
C0 AP VSS 2.5f
C1 AP BPP
