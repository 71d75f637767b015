"""Types out cells/sink_mirror.sch."""
from schlib import Sheet, cell_path

cascode_w = "80u"
cascode_ng = "8"
unit = dict(w="40u", l="4u", ng=4)

sheet = Sheet("gen_mirror.py", ["VSS", "ENB", "A", "VCN", "G", "DIN", "DOUT", "CG", "OUT"])

# input side
sheet.nmos(100, -100, "MC", "40u", "0.5u", 4, d="A", g="VCN", s="DIN")
sheet.text(160, -140, "MC 40u/0.5u, fixed: the VCN replica in sink_bias copies it")
sheet.nmos(100, 100, "M20", **unit, d="DIN", g="G", s="VSS")
sheet.text(160, 60, "M20 unit 40u/4u, 160 um2 sets the mirror sigma")

# output units
for index in range(20):
    sheet.nmos(400 + 120 * index, 100, f"M21_{index + 1}", **unit, d="DOUT", g="G", s="VSS")
sheet.text(400, 170, "M21_1 to M21_20: twenty separate units, so each has its own mismatch draw")

# array dummies
for index in range(24):
    sheet.nmos(400 + 120 * (index % 12), 300 + 120 * (index // 12), f"MD{index + 1}", **unit,
               d="VSS", g="VSS", s="VSS")
sheet.text(400, 240, "MD1 to MD24: the 21 units sit in a 3 by 7 common-centroid block with M20 in the middle, "
           "and these fill the ring around it (9 by 5 places)")

# output cascode
for index in range(20):
    sheet.nmos(400 + 120 * index, -200, f"M23_{index + 1}", cascode_w, "0.5u", cascode_ng,
               d="OUT", g="CG", s="DOUT")
sheet.text(400, -290, f"M23_1 to M23_20: {cascode_w} each, 20 x {cascode_w} at L 0.5u runs at an inversion coefficient of about 2 "
           "at 1.984 mA (gm/ID near 15 /V at tt), so VGS is only about 0.1 V above VT and the OTA output can reach CG")

# power-down
sheet.nmos(100, 400, "MPG", "1u", "0.6u", 1, d="G", g="ENB", s="VSS")
sheet.nmos(100, 600, "MPC", "1u", "0.6u", 1, d="CG", g="ENB", s="VSS")
sheet.text(160, 360, "MPG, MPC: ENB sees the full supply, so L is 0.6u. Narrow to keep their leakage "
           "out of G and CG when enabled")

# estimated wire loads
sheet.cpara(-200, 100, "CWG", "60f", "G")
sheet.text(-260, 150, "G across the 21 active units and out to the CCII, about 600 um")
sheet.cpara(-200, 300, "CWDOUT", "50f", "DOUT")
sheet.text(-260, 350, "DOUT wide strap across the array to M23")
sheet.cpara(-200, 500, "CWDIN", "20f", "DIN")
sheet.text(-260, 550, "DIN from MC to M20 and the OTA input")
sheet.cpara(-200, 700, "CWCG", "30f", "CG")
sheet.text(-260, 750, "CG along the M23 row and back to the OTA")

sheet.write(cell_path("sink_mirror"))
