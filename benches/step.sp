* Tausink step: code 2 to 31 and back into the bench LED and 20 pF
.param layout_load=0
.include step.spice
.end
