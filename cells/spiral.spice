* spiral: the tank spiral, dout 258 um, w 26 um, s 2 um, 4 turns on TopMetal2 (Makefile, SPIRAL),
* over a Metal1 shield on VSS. A test holds these sizes to geometry.lvs_sizes of that geometry.
* The sizes are the kit LVS deck's, not the geometry's (the LVS record of the spiral):
*   w, s   narrowest TopMetal2 width and space inside IND: the drawn 26 um and 2 um
*   nr_r   count of TopMetal2 pieces inside IND: the turns with the LA lead, and the underpass's
*          pad with the LB lead: 2
*   d      extent of the TopMetal2 and TopMetal1 inside IND along the side that both ports cross,
*          less 2 (nr_r - 1) s + 2 nr_r w: 258u - 4u - 104u = 150u
* The third node is the substrate under IND, tied to the shield's VSS by the tap outside IND.
.subckt spiral LA LB VSS
XL1 LA LB VSS inductor2 w=26u s=2u d=150u nr_r=2
.ends spiral
