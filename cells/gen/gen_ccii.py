"""Types out cells/sink_ccii.sch from the device table below."""
from grid import Sheet

N, P, R, C, CP = 'nmos', 'pmos', 'rppd', 'cmim', 'cpara'
# (name, kind, pins, params, note); mos pins d g s b, rppd p m, caps c0 c1
rows = [
 ('# complements', 'Complements of EN and the speed bits'),
 ('MIEP', P, 'en ENB VDD VDD', 'w=1u l=0.5u', 'ENB inverter, L 0.5 for 3.6 V'),
 ('MIEN', N, 'en ENB VSS VSS', 'w=0.5u l=0.6u', 'L 0.6 for 3.6 V'),
 ('MI0P', P, 'speed0_b speed0 VDD VDD', 'w=1u l=0.5u', ''),
 ('MI0N', N, 'speed0_b speed0 VSS VSS', 'w=0.5u l=0.6u', ''),
 ('MI1P', P, 'speed1_b speed1 VDD VDD', 'w=1u l=0.5u', ''),
 ('MI1N', N, 'speed1_b speed1 VSS VSS', 'w=0.5u l=0.6u', ''),
 ('MNORP1', P, 'nor_mid speed0 VDD VDD', 'w=2u l=0.5u', 'speed_off high only at speed 00'),
 ('MNORP2', P, 'speed_off speed1 nor_mid VDD', 'w=2u l=0.5u', ''),
 ('MNORN1', N, 'speed_off speed0 VSS VSS', 'w=0.5u l=0.6u', ''),
 ('MNORN2', N, 'speed_off speed1 VSS VSS', 'w=0.5u l=0.6u', ''),
 ('MONP1', P, 'on_mid ENB VDD VDD', 'w=2u l=0.5u', 'speed_on also low in power-down'),
 ('MONP2', P, 'speed_on speed_off on_mid VDD', 'w=2u l=0.5u', ''),
 ('MONN1', N, 'speed_on speed_off VSS VSS', 'w=0.5u l=0.6u', ''),
 ('MONN2', N, 'speed_on ENB VSS VSS', 'w=0.5u l=0.6u', ''),
 ('MXOP', P, 'x_off speed_on VDD VDD', 'w=1u l=0.5u', ''),
 ('MXON', N, 'x_off speed_on VSS VSS', 'w=0.5u l=0.6u', ''),
 ('# bias', 'Bias: every source is half the 2u/2u VBO device, 1 uA'),
 ('MB1', P, 'nbias VBO VDD VDD', 'w=2u l=4u', '1 uA, L 4 for low CLM'),
 ('MB2', N, 'nbias nbias VSS VSS', 'w=2u l=4u', 'sink reference'),
 ('MB3', N, 'nbias ENB VSS VSS', 'w=0.5u l=0.6u', 'cuts the sinks in power-down'),
 ('# buffer', 'Buffered copy of G: follower and matched diode, gbuf = G'),
 ('MT1', P, 'gbuf_top VBO VDD VDD', 'w=2u l=4u', ''),
 ('MT2', P, 'gbuf_top VBO VDD VDD', 'w=2u l=4u', ''),
 ('MF', P, 'VSS G gbuf_top gbuf_top', 'w=12u l=3u ng=2', 'own well, headroom at G 1.55 V, 2.7 V'),
 ('MR1', P, 'gbuf gbuf gbuf_top gbuf_top', 'w=12u l=3u ng=2', 'copy of MF, shares its well'),
 ('MS1', N, 'gbuf nbias VSS VSS', 'w=2u l=4u', '3 uA sink'),
 ('MS2', N, 'gbuf nbias VSS VSS', 'w=2u l=4u', ''),
 ('MS3', N, 'gbuf nbias VSS VSS', 'w=2u l=4u', ''),
 ('# down reference', 'Pull-down edge: dn_ref = G + VGS(MXD at 1 uA) - 0.3 V'),
 ('MPD1', P, 'dn_ref_top VBO VDD VDD', 'w=2u l=4u', ''),
 ('MPD2', P, 'dn_ref_top VBO VDD VDD', 'w=2u l=4u', ''),
 ('MR2D', N, 'dn_ref_top dn_ref_top gbuf VSS', 'w=20u l=0.6u ng=2', 'copy of MXD'),
 ('RWD', R, 'dn_ref_top dn_ref', 'w=0.5e-6 l=57.7e-6 b=11', '300k, 1 uA sets V_w'),
 ('MSD', N, 'dn_ref nbias VSS VSS', 'w=2u l=4u', ''),
 ('CQD', C, 'dn_ref G', 'w=14e-6 l=14e-6', 'holds dn_ref on G against MXD Cgs'),
 ('# down conveyor', 'Pull-down conveyor: MXD sources the error into A, x4 into G'),
 ('MXD', N, 'dn_sense dn_ref A VSS', 'w=20u l=0.6u ng=2', 'X device, L 0.6: VDS near 3 V'),
 ('MSXD', N, 'dn_mirror speed_on dn_sense VSS', 'w=4u l=0.6u', 'opens X at speed 00 and in power-down'),
 ('MPKD', N, 'dn_sense x_off A VSS', 'w=0.5u l=0.6u', 'parks the open X drain on A'),
 ('MDPD', P, 'dn_mirror dn_mirror VDD VDD', 'w=8u l=0.5u', ''),
 ('MKD', N, 'dn_mirror nbias VSS VSS', 'w=0.2u l=10u', '40 nA keeps the idle diode defined'),
 ('MMPD', P, 'dn_gate dn_mirror VDD VDD', 'w=8u l=0.5u', '1:1'),
 ('MDND', N, 'dn_gate dn_gate VSS VSS', 'w=2u l=0.5u', ''),
 ('MTD', N, 'dn_gate nbias VSS VSS', 'w=2u l=4u', '1 uA holds the gate at VSS'),
 ('MHND', N, 'dn_gate ENB VSS VSS', 'w=0.5u l=0.6u', ''),
 ('MOD1', N, 'G dn_gate dn_seg1 VSS', 'w=5.33u l=0.5u', '2.67x each, 8x at speed 11'),
 ('MOD2', N, 'G dn_gate dn_seg2 VSS', 'w=5.33u l=0.5u', ''),
 ('MOD3', N, 'G dn_gate dn_seg2 VSS', 'w=5.33u l=0.5u', ''),
 ('MSD1', N, 'dn_seg1 speed0 VSS VSS', 'w=10u l=0.6u ng=2', ''),
 ('MSD2', N, 'dn_seg2 speed1 VSS VSS', 'w=20u l=0.6u ng=4', ''),
 ('# up reference', 'Pull-up edge: up_ref = G + 0.2 V - VSG(MXU at 1 uA)'),
 ('MPU1', P, 'up_ref_top VBO VDD VDD', 'w=2u l=4u', ''),
 ('MPU2', P, 'up_ref_top VBO VDD VDD', 'w=2u l=4u', ''),
 ('RWU', R, 'up_ref_top gbuf', 'w=0.5e-6 l=57.7e-6 b=7', '200k, the conveyor threshold adds 0.1 V'),
 ('MR2U', P, 'up_ref up_ref up_ref_top up_ref_top', 'w=320u l=0.5u ng=16', 'copy of MXU'),
 ('MSU', N, 'up_ref nbias VSS VSS', 'w=2u l=4u', ''),
 ('CQU', C, 'up_ref G', 'w=40e-6 l=40e-6', 'about 4x MXU Cgs'),
 ('# up conveyor', 'Pull-up conveyor: MXU sinks the error from A, x3.25 into G'),
 ('MXU', P, 'up_sense up_ref A A', 'w=320u l=0.5u ng=16', 'X device, own well on A; wide for 0.3 mA at ss_hot'),
 ('MSXU', N, 'up_sense speed_on up_mirror VSS', 'w=8u l=0.6u ng=2', 'opens X at speed 00'),
 ('MPKU', N, 'up_sense x_off A VSS', 'w=0.5u l=0.6u', 'parks the open X drain on A'),
 ('MDNU', N, 'up_mirror up_mirror VSS VSS', 'w=8u l=0.6u ng=2', ''),
 ('MKU', P, 'up_mirror VBO VDD VDD', 'w=0.2u l=10u', '40 nA keeps the idle diode defined'),
 ('MMNU', N, 'up_gate up_mirror VSS VSS', 'w=8u l=0.6u ng=2', 'L 0.6: sees VDD at rest'),
 ('MDPU', P, 'up_gate up_gate VDD VDD', 'w=4u l=0.5u', ''),
 ('MTU', P, 'up_gate VBO VDD VDD', 'w=9u l=4u', '4.5 uA: stops before A unloads its charge into G'),
 ('MHPU', P, 'up_gate en VDD VDD', 'w=1u l=0.5u', ''),
 ('MOU1', P, 'G up_gate up_seg1 VDD', 'w=4.33u l=0.5u', '1.08x each, 3.25x at speed 11'),
 ('MOU2', P, 'G up_gate up_seg2 VDD', 'w=4.33u l=0.5u', ''),
 ('MOU3', P, 'G up_gate up_seg2 VDD', 'w=4.33u l=0.5u', ''),
 ('MSU1', P, 'up_seg1 speed0_b VDD VDD', 'w=20u l=0.5u ng=2', ''),
 ('MSU2', P, 'up_seg2 speed1_b VDD VDD', 'w=40u l=0.5u ng=4', ''),
 ('# series', 'Series resistor and damping capacitor'),
 ('R1', R, 'A G', 'w=0.5e-6 l=36.2e-6 b=7', '150k, 20 uA at most through R'),
 ('CF', C, 'A G', 'w=12.9e-6 l=12.9e-6', '0.25 pF, damping at code 31'),
 ('# loads', 'Estimated wire loads, 0.1 fF/um'),
 ('CWA', CP, 'A VSS', 'C=10f', ''),
 ('CWG', CP, 'G VSS', 'C=15f', ''),
 ('CWUG', CP, 'up_gate VSS', 'C=5f', ''),
 ('CWDG', CP, 'dn_gate VSS', 'C=5f', ''),
 ('CWUR', CP, 'up_ref VSS', 'C=3f', ''),
 ('CWDR', CP, 'dn_ref VSS', 'C=3f', ''),
 ('CWON', CP, 'speed_on VSS', 'C=8f', ''),
]


def values(text):
    return dict(item.split('=', 1) for item in text.split())


sheet = Sheet('gen_ccii.py', 'VDD VSS VBO ENB A G speed0 speed1'.split(), columns=6)
for row in rows:
    if row[0].startswith('#'):
        sheet.section(row[1])
        continue
    name, kind, pins, params, note = row
    nets, size, note = pins.split(), values(params), note or None
    if kind in (N, P):
        device = sheet.nmos if kind == N else sheet.pmos
        device(name, nets[0], nets[1], nets[2], size['w'], size['l'], ng=int(size.get('ng', 1)), b=nets[3], note=note)
    elif kind == R:
        sheet.rppd(name, nets[0], nets[1], size['w'], size['l'], b=size.get('b', 0), note=note)
    elif kind == C:
        sheet.cmim(name, nets[0], nets[1], size['w'], size['l'], note=note)
    else:
        sheet.cpara(name, nets[0], size['C'], note=note)
sheet.write('sink_ccii')
