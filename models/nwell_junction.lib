* The junction of an NWell to the substrate, from the kit's ddnwpsub
* (diodes.lib of the IHP SG13G2 kit, at xd = 0, its expressions evaluated there).
* Two diodes: the bottom, instanced with area = well area in um2 and pj = 0,
* and the edge, instanced with area = pj = well perimeter in um, as the kit's
* subcircuit instances its edge diode. The kit's saturation-current cards carry
* the capacitance of its separate capacitance cards (cj on the bottom, cjsw on
* the edge). Its corner capacitance, 0.39 fF/um over 14.4 um (6 aF), is left out.
*
* signoff refuses a cell that calls ddnwpsub itself (see signoff/pending), so the
* cells that need this junction call these cards by name.

.model nwj_bottom d tnom=27 level=1 tlevc=0 tlev=2
+ is=4.052e-18 n=1.01 ik=1.023e-9 xti=2.112 bv=94.7 nbv=6 tcv=-422.386e-6 isr=86e-18 rs=5e5
+ cj=70.13e-18 mj=0.3874 vj=0.3357

.model nwj_edge d tnom=27 level=1 tlevc=0 tlev=2
+ is=4.052e-18 n=1.01 jsw=17.26e-18 ik=1.023e-9 xti=2.112 bv=13.54 tcv=-747.415e-6 isr=10e-18 nbv=0.5 rs=10e3
+ cjsw=471.3008e-18 mjsw=0.2842892 php=0.6372219
