* Tausink step with the layout loads: 0.3 pF on A, G, CG and DOUT, 0.1 pF on DIN
.param layout_load=1
.include step.spice
.end
