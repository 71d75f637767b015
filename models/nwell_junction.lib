* The junction of an NWell to the substrate, from the kit's ddnwpsub
* (diodes.lib of the IHP SG13G2 kit, at xd = 0, its expressions evaluated there).
* Two diodes carry the kit's four:
* - nwj_bottom, instanced with area = the well's area in um2 and pj = 14.4: the
*   bottom's current (dsub_mod), the bottom's capacitance (doutcaparea_mod, cj)
*   and the corner capacitance (doutcapcorner_mod) as its sidewall.
* - nwj_edge, instanced with area = pj = the well's perimeter in um, as the kit
*   instances its edge diode: the edge's current (dsubedge0_mod) and the edge's
*   capacitance (doutcaparea_mod, cjsw).
* The kit's capacitance cards carry no current of their own (is 1e-25), and in
* that form they stopped the ss_cold operating point of the lowcode bench.
* tests/test_nwell_junction.py holds these cards to the kit's ddnwpsub.
*
* signoff refuses a cell that calls ddnwpsub itself (see signoff/pending), so the
* cells that need this junction call these cards by name.

.model nwj_bottom d tnom=27 level=1 tlevc=0 tlev=2
+ is=4.052e-18 n=1.01 ik=1.023e-9 xti=2.112 bv=94.7 nbv=6 tcv=-422.386e-6 isr=86e-18 rs=5e5
+ cj=70.13e-18 mj=0.3874 vj=0.3357
+ cjsw=389.8354e-18 mjsw=0.3029153 php=0.51

.model nwj_edge d tnom=27 level=1 tlevc=0 tlev=2
+ is=4.052e-18 n=1.01 jsw=17.26e-18 ik=1.023e-9 xti=2.112 bv=13.54 tcv=-747.415e-6 isr=10e-18 nbv=0.5 rs=10e3
+ cjsw=471.3008e-18 mjsw=0.2842892 php=0.6372219
