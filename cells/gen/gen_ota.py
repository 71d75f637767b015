"""Types out cells/sink_ota.sch."""
from schlib import Sheet, cell_path

pair_w, pair_l, pair_ng = "80u", "6u", "8"
load_w, load_l, load_ng = "4u", "8u", "1"
cap_side = "22e-6"

sheet = Sheet("gen_ota.py", ["VDD", "VSS", "VBO", "INP", "INN", "OUTP"])

# tail
for index in range(10):
    sheet.pmos(100 + 120 * index, -200, f"MT{index + 1}", "2u", "2u", 1, d="TAIL", g="VBO", s="VDD")
sheet.text(100, -290, "MT1 to MT10: ten 2 uA VBO units, one instance each, for the 20 uA tail")

# input pair
sheet.pmos(300, 0, "M1", pair_w, pair_l, pair_ng, d="MIRROR", g="INP", s="TAIL")
sheet.pmos(700, 0, "M2", pair_w, pair_l, pair_ng, d="OUTP", g="INN", s="TAIL")
sheet.text(300, 60, f"M1, M2 {pair_w}/{pair_l}: L keeps the M2 gds low near the top of the CG range, for 50 dB at ss_hot in ota_ac. "
           "At 8u the pair pole falls inside the drain loop")

# mirror load
sheet.nmos(300, 200, "M3", load_w, load_l, load_ng, d="MIRROR", g="MIRROR", s="VSS")
sheet.nmos(700, 200, "M4", load_w, load_l, load_ng, d="OUTP", g="MIRROR", s="VSS")
sheet.text(300, 260, f"M3, M4 {load_w}/{load_l}: VGS close to CG keeps the systematic offset small, "
           "small area keeps the mirror pole well above the loop crossover")

# compensation
sheet.cmim(1000, 200, "CC", cap_side, cap_side, top="OUTP")
sheet.text(1040, 160, "CC 0.73 pF puts the drain-loop crossover at 3 to 7 MHz, for 60 deg of margin in mirror_op")

sheet.write(cell_path("sink_ota"))
