* Pads and feed lines of the synthetic de-embedding structures

* Each pad is a plate over the substrate: Cpad to a substrate node, Rsub from there to ground.
* The two pads couple through Cc. Port 2's pad is a little smaller, so the two sides differ.
.subckt pads P1 P2
Cpad1 P1 s1 60f
Rsub1 s1 0 40
Cpad2 P2 s2 55f
Rsub2 s2 0 45
Cc P1 P2 4f
.ends

* A feed line from a pad to the device: 0.5 pH and 2 mOhm a micrometre
.subckt feed A B length=100
Lfeed A m {0.5p*length}
Rfeed m B {2m*length}
.ends
