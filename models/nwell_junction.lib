* The junction of an NWell to the substrate, from the kit's ddnwpsub
* (diodes.lib of the IHP SG13G2 kit, at xd = 0, its expressions evaluated there),
* as one diode card. Instance it with area = the well's area in um2 and pj = its
* perimeter in um.
*
* The kit's subcircuit holds four diodes: the bottom's current (dsub_mod, on the
* area), the edge's current (dsubedge0_mod, on the perimeter as both area and pj),
* and two capacitance cards (doutcaparea_mod on area and perimeter,
* doutcapcorner_mod on a fixed 14.4 um). Here, per um2 of a well with 76 um of
* edge per 345 um2 (the sense device of sink_ccii):
* - is carries the bottom's is and the edge's area-scaled is (4.052e-18 x 421/345),
*   jsw the edge's 17.26e-18 per um, isr both recombination terms, rs and ik
*   the parallel of both (they act only in forward bias);
* - cj, mj, vj are the bottom's; cjsw, mjsw, php fit the edge and the corner
*   together within 0.02 % from 0 to 3.6 V of reverse bias.
* The breakdowns (13.5 V on the edge, 95 V on the bottom) are left out, far
* beyond 3.6 V. tests/test_nwell_junction.py holds the card to the kit's ddnwpsub.
*
* Why a card of our own: signoff refuses a cell that calls ddnwpsub itself (see
* signoff/pending), and the kit's capacitance cards, which carry no current,
* stopped the ss_cold operating point of the lowcode bench. Instances start 'off':
* a diode on A that starts the operating point at its forward critical voltage
* stopped the sf_cold operating points of the codes, sleep and wake benches.

.model nwj d tnom=27 level=1 tlevc=0 tlev=2
+ is=4.944e-18 jsw=17.26e-18 n=1.01 xti=2.112 isr=8.82e-17 rs=41.6e3 ik=1.249e-9
+ cj=70.13e-18 mj=0.3874 vj=0.3357 cjsw=545.16e-18 mjsw=0.286 php=0.614
