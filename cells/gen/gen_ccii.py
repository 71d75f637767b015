"""Types out cells/sink_ccii.sch: the device table, then the drawing of its groups."""
from grid import Drawing, N, P, R, C, CP, D

# The MXU well sits on A. Its junction to the substrate is in as one diode with
# the kit's NWell figures (models/nwell_junction.lib, from ddnwpsub) on the
# 23 x 15 um well: 45 to 50 fF at 0.6 V and 0.49 nA of leakage out of A at
# 125 C (tests/test_nwell_junction.py), 0.015 % of the 3.2 uA of code 1.
# (name, kind, pins, params, note); mos pins d g s b, rppd p m, caps c0 c1, diode p m
rows = [
 ('# inputs', 'Speed inputs: a weak NOR with ENB, then a full-swing inverter'),
 ('MJ0E', P, 'speed0_top ENB VDD VDD', 'w=1u l=0.5u', 'no crowbar in power-down'),
 ('MJ0K', N, 'speed0_top ENB VSS VSS', 'w=0.3u l=0.6u', 'speed0_top defined in power-down'),
 ('MJ0P', P, 'speed0_sense speed0 speed0_top VDD', 'w=0.3u l=10u', 'weak, 0.2 uA at 0.3 or 0.7 VDD'),
 ('MJ0N', N, 'speed0_sense speed0 VSS VSS', 'w=0.3u l=10u', 'threshold near 0.4 VDD'),
 ('MJ0H', N, 'speed0_sense ENB VSS VSS', 'w=0.5u l=0.6u', 'speed 11 in power-down'),
 ('MJ0R', P, 'speed0_int speed0_sense VDD VDD', 'w=2u l=0.5u', 'full-swing speed bit'),
 ('MJ0Q', N, 'speed0_int speed0_sense VSS VSS', 'w=1u l=0.6u', 'L 0.6 for 3.6 V'),
 ('MJ1E', P, 'speed1_top ENB VDD VDD', 'w=1u l=0.5u', None),
 ('MJ1K', N, 'speed1_top ENB VSS VSS', 'w=0.3u l=0.6u', None),
 ('MJ1P', P, 'speed1_sense speed1 speed1_top VDD', 'w=0.3u l=10u', None),
 ('MJ1N', N, 'speed1_sense speed1 VSS VSS', 'w=0.3u l=10u', None),
 ('MJ1H', N, 'speed1_sense ENB VSS VSS', 'w=0.5u l=0.6u', None),
 ('MJ1R', P, 'speed1_int speed1_sense VDD VDD', 'w=2u l=0.5u', None),
 ('MJ1Q', N, 'speed1_int speed1_sense VSS VSS', 'w=1u l=0.6u', None),
 ('# complements', 'Complements of EN and the speed bits'),
 ('MIEP', P, 'en ENB VDD VDD', 'w=1u l=0.5u', 'ENB inverter, L 0.5 for 3.6 V'),
 ('MIEN', N, 'en ENB VSS VSS', 'w=0.5u l=0.6u', 'L 0.6 for 3.6 V'),
 ('MI0P', P, 'speed0_b speed0_int VDD VDD', 'w=1u l=0.5u', 'speed0 complement'),
 ('MI0N', N, 'speed0_b speed0_int VSS VSS', 'w=0.5u l=0.6u', 'L 0.6 for 3.6 V'),
 ('MI1P', P, 'speed1_b speed1_int VDD VDD', 'w=1u l=0.5u', 'speed1 complement'),
 ('MI1N', N, 'speed1_b speed1_int VSS VSS', 'w=0.5u l=0.6u', 'L 0.6 for 3.6 V'),
 ('MNORP1', P, 'nor_mid speed0_int VDD VDD', 'w=2u l=0.5u', 'speed_off high only at speed 00'),
 ('MNORP2', P, 'speed_off speed1_int nor_mid VDD', 'w=2u l=0.5u', 'series pair, 2u'),
 ('MNORN1', N, 'speed_off speed0_int VSS VSS', 'w=0.5u l=0.6u', 'L 0.6 for 3.6 V'),
 ('MNORN2', N, 'speed_off speed1_int VSS VSS', 'w=0.5u l=0.6u', 'L 0.6 for 3.6 V'),
 ('MONP1', P, 'on_mid ENB VDD VDD', 'w=2u l=0.5u', 'speed_on also low in power-down'),
 ('MONP2', P, 'speed_on speed_off on_mid VDD', 'w=2u l=0.5u', 'series pair, 2u'),
 ('MONN1', N, 'speed_on speed_off VSS VSS', 'w=0.5u l=0.6u', 'L 0.6 for 3.6 V'),
 ('MONN2', N, 'speed_on ENB VSS VSS', 'w=0.5u l=0.6u', 'L 0.6 for 3.6 V'),
 ('MXOP', P, 'x_off speed_on VDD VDD', 'w=1u l=0.5u', 'x_off parks the X drains'),
 ('MXON', N, 'x_off speed_on VSS VSS', 'w=0.5u l=0.6u', 'L 0.6 for 3.6 V'),
 ('# bias', 'Bias, 1 uA per 2u/4u source'),
 ('MB1', P, 'nbias VBO VDD VDD', 'w=2u l=4u', '1 uA from VBO, L 4 for low CLM'),
 ('MB2', N, 'nbias nbias VSS VSS', 'w=2u l=4u', 'sink reference, same size'),
 ('MB3', N, 'nbias ENB VSS VSS', 'w=0.5u l=0.6u', 'cuts the sinks in power-down'),
 ('# buffer', 'Buffered copy of G'),
 ('MT1', P, 'gbuf_top VBO VDD VDD', 'w=2u l=4u', '1 uA each into the buffer'),
 ('MT2', P, 'gbuf_top VBO VDD VDD', 'w=2u l=4u', 'same as MT1'),
 ('MF', P, 'VSS G gbuf_top gbuf_top', 'w=12u l=3u ng=2', 'own well for headroom at G 1.55 V, 2.7 V'),
 ('MR1', P, 'gbuf gbuf gbuf_top gbuf_top', 'w=12u l=3u ng=2', 'copy of MF in its well, gbuf = G'),
 ('MS1', N, 'gbuf nbias VSS VSS', 'w=2u l=4u', '1 uA each, 3 uA total'),
 ('MS2', N, 'gbuf nbias VSS VSS', 'w=2u l=4u', 'same as MS1'),
 ('MS3', N, 'gbuf nbias VSS VSS', 'w=2u l=4u', 'same as MS1'),
 ('MHT', N, 'gbuf_top ENB VSS VSS', 'w=0.5u l=0.6u', 'holds the buffer well low'),
 ('MHB', N, 'gbuf ENB VSS VSS', 'w=0.5u l=0.6u', 'holds gbuf low'),
 ('# down reference', 'Pull-down reference (dn_ref sits V_w below G plus the VGS of MXD)'),
 ('MPD1', P, 'dn_ref_top VBO VDD VDD', 'w=2u l=4u', '1 uA each into dn_ref_top'),
 ('MPD2', P, 'dn_ref_top VBO VDD VDD', 'w=2u l=4u', 'same as MPD1'),
 ('MR2D', N, 'dn_ref_top dn_ref_top gbuf VSS', 'w=20u l=0.6u ng=2', 'copy of MXD at 1 uA'),
 ('RWD', R, 'dn_ref_top dn_ref', 'w=0.5e-6 l=57.7e-6 b=6', '210k at 1 uA, a 0.2 V window keeps A near G at release'),
 ('MSD', N, 'dn_ref nbias VSS VSS', 'w=2u l=4u', '1 uA through RWD'),
 ('MHD', N, 'dn_ref ENB VSS VSS', 'w=0.5u l=0.6u', 'holds dn_ref low'),
 ('CQD', C, 'dn_ref G', 'w=14e-6 l=14e-6', '0.3 pF ties dn_ref to G against MXD Cgs'),
 ('# down conveyor', 'Pull-down conveyor, 8x at speed 11'),
 ('MXD', N, 'dn_sense dn_ref A VSS', 'w=20u l=0.6u ng=2', 'X device, L 0.6 since VDS is near 3 V at rest'),
 ('MSXD', N, 'dn_mirror speed_on dn_sense VSS', 'w=4u l=0.6u', 'opens the X path at speed 00 and in power-down'),
 ('MPKD', N, 'dn_sense x_off A VSS', 'w=0.5u l=0.6u', 'parks the open X drain on A'),
 ('MDPD', P, 'dn_mirror dn_mirror VDD VDD', 'w=8u l=0.5u', 'mirror input, 8u for headroom at 100 uA'),
 ('MKD', N, 'dn_mirror nbias mkd_mid VSS', 'w=0.3u l=10u', '0.3u/10u, stack with MKD2 0.3u/20u in all, 22 nA at ss_cold keeps the idle diode defined; 7.5u and 15u each brought back the transient fallback at ss_cold'),
 ('MKD2', N, 'mkd_mid nbias VSS VSS', 'w=0.3u l=10u', '0.3u/10u, lower half of the 20u stack'),
 ('MHM', P, 'dn_mirror en VDD VDD', 'w=1u l=0.5u', 'holds the mirror off'),
 ('MMPD', P, 'dn_gate dn_mirror VDD VDD', 'w=8u l=0.5u', '1:1 copy of MDPD'),
 ('MDND', N, 'dn_gate dn_gate VSS VSS', 'w=2u l=0.5u', 'output reference, 2u'),
 ('MTD', N, 'dn_gate nbias VSS VSS', 'w=3u l=4u', '1.5 uA holds the gate at VSS and sets where the pull-down stops'),
 ('MHND', N, 'dn_gate ENB VSS VSS', 'w=0.5u l=0.6u', 'holds the outputs off'),
 ('MOD1', N, 'G dn_gate dn_seg1 VSS', 'w=5.33u l=0.5u', '2.67x of MDND, weight 1'),
 ('MOD2', N, 'G dn_gate dn_seg2 VSS', 'w=5.33u l=0.5u', 'weight 2, first half'),
 ('MOD3', N, 'G dn_gate dn_seg2 VSS', 'w=5.33u l=0.5u', 'weight 2, second half'),
 ('MSD1', N, 'dn_seg1 speed0_int VSS VSS', 'w=10u l=0.6u ng=2', 'segment switch, 0.1 V at 0.3 mA'),
 ('MSD2', N, 'dn_seg2 speed1_int VSS VSS', 'w=20u l=0.6u ng=4', 'twice MSD1'),
 ('MPS1D', N, 'dn_seg1 speed0_b VSS VSS', 'w=0.5u l=0.6u', 'parks an idle segment on VSS'),
 ('MPS2D', N, 'dn_seg2 speed1_b VSS VSS', 'w=0.5u l=0.6u', 'parks an idle segment on VSS'),
 ('# up reference', 'Pull-up reference (up_ref sits 0.24 V above G less the VSG of MXU)'),
 ('MPU1', P, 'up_ref_top VBO VDD VDD', 'w=2u l=4u', '1 uA each into up_ref_top'),
 ('MPU2', P, 'up_ref_top VBO VDD VDD', 'w=2u l=4u', 'same as MPU1'),
 ('RWU', R, 'up_ref_top gbuf', 'w=0.5e-6 l=57.7e-6 b=7', '240k gives 0.24 V, MTU adds about 0.1 V'),
 ('MR2U', P, 'up_ref up_ref up_ref_top up_ref_top', 'w=160u l=0.5u ng=16', 'copy of MXU at 1 uA'),
 ('MSU', N, 'up_ref nbias VSS VSS', 'w=2u l=4u', '1 uA through MR2U'),
 ('MHU', N, 'up_ref ENB VSS VSS', 'w=0.5u l=0.6u', 'holds up_ref low'),
 ('CQU', C, 'up_ref G', 'w=28e-6 l=28e-6', '1.2 pF, about 3x the gate capacitance of MXU'),
 ('# up conveyor', 'Pull-up conveyor, 3.9x at speed 11'),
 ('MXU', P, 'up_sense up_ref A A', 'w=160u l=0.5u ng=16', 'X device in its own well on A, 160u for 0.3 mA at ss_hot'),
 ('DWU', D, 'VSS A', 'model=nwj area=345 pj=76 off=1', 'MXU well junction, 23 x 15 um, reverse biased'),
 ('MSXU', N, 'up_sense speed_on up_mirror VSS', 'w=8u l=0.6u ng=2', 'opens the X path at speed 00 and in power-down'),
 ('MPKU', N, 'up_sense x_off A VSS', 'w=0.5u l=0.6u', 'parks the open X drain on A'),
 ('MDNU', N, 'up_mirror up_mirror VSS VSS', 'w=8u l=0.6u ng=2', 'mirror input, L 0.6 as MMNU'),
 ('MKU', P, 'up_mirror VBO mku_mid VDD', 'w=0.3u l=7.5u', '0.3u/7.5u, stack with MKU2 0.3u/15u in all, 40 nA keeps the idle diode defined'),
 ('MKU2', P, 'mku_mid VBO VDD VDD', 'w=0.3u l=7.5u', '0.3u/7.5u, upper half of the 15u stack'),
 ('MHUM', N, 'up_mirror ENB VSS VSS', 'w=0.5u l=0.6u', 'holds the mirror off'),
 ('MMNU', N, 'up_gate up_mirror VSS VSS', 'w=8u l=0.6u ng=2', '1:1, L 0.6 since it sees VDD at rest'),
 ('MDPU', P, 'up_gate up_gate VDD VDD', 'w=3.5u l=0.5u', 'output reference, 3.5u'),
 ('MTU', P, 'up_gate VBO VDD VDD', 'w=12u l=4u ng=2', '6 uA stops the output before A unloads its charge into G'),
 ('MHPU', P, 'up_gate en VDD VDD', 'w=1u l=0.5u', 'holds the outputs off'),
 ('MOU1', P, 'G up_gate up_seg1 VDD', 'w=4.5u l=0.5u', '1.29x of MDPU, weight 1'),
 ('MOU2', P, 'G up_gate up_seg2 VDD', 'w=4.5u l=0.5u', 'weight 2, first half'),
 ('MOU3', P, 'G up_gate up_seg2 VDD', 'w=4.5u l=0.5u', 'weight 2, second half'),
 ('MSU1', P, 'up_seg1 speed0_b VDD VDD', 'w=20u l=0.5u ng=2', 'segment switch, 0.1 V at 0.2 mA'),
 ('MSU2', P, 'up_seg2 speed1_b VDD VDD', 'w=40u l=0.5u ng=4', 'twice MSU1'),
 ('MPS1U', P, 'up_seg1 speed0_int VDD VDD', 'w=1u l=0.5u', 'parks an idle segment on VDD'),
 ('MPS2U', P, 'up_seg2 speed1_int VDD VDD', 'w=1u l=0.5u', 'parks an idle segment on VDD'),
 ('# series', 'Series resistor and damping capacitor'),
 ('R1', R, 'A G', 'w=0.5e-6 l=24e-6 b=3', '50k sets the tail inside the window, speed 00 stays 3x slower'),
 ('CF', C, 'A G', 'w=12.9e-6 l=12.9e-6', '0.25 pF, damping at code 31'),
 ('# loads', 'Estimated wire loads, 0.1 fF/um'),
 ('CWA', CP, 'A VSS', 'C=10f', 'A, about 100 um'),
 ('CWG', CP, 'G VSS', 'C=15f', 'G, about 150 um'),
 ('CWUG', CP, 'up_gate VSS', 'C=5f', 'up_gate across the segments'),
 ('CWDG', CP, 'dn_gate VSS', 'C=5f', 'dn_gate across the segments'),
 ('CWUR', CP, 'up_ref VSS', 'C=3f', 'up_ref to MXU'),
 ('CWDR', CP, 'dn_ref VSS', 'C=3f', 'dn_ref to MXD'),
 ('CWON', CP, 'speed_on VSS', 'C=8f', 'speed_on to both X switches'),
]


def draw():
    """The sheet, drawn group by group in the order of the signal."""
    board = Drawing('gen_ccii.py', 'VDD VSS VBO ENB A G speed0 speed1'.split(), rows)
    heading, put, stack, join, diode = board.heading, board.put, board.stack, board.join, board.diode
    STEP = board.STEP

    # inputs: the NOR as a column with its hold beside it, then the inverter
    heading('inputs', -1240, -160)
    for k in (0, 1):
        x = -1200 + 440 * k
        stack(x, 0, [f'MJ{k}E', f'MJ{k}P', f'MJ{k}N'])
        board.wire(f'MJ{k}P.G', f'MJ{k}N.G')
        put(f'MJ{k}H', x + 140, 2 * STEP)
        join(f'MJ{k}H.D', f'MJ{k}N.D')
        put(f'MJ{k}K', x + 140, 4 * STEP)
        stack(x + 280, 0, [f'MJ{k}R', f'MJ{k}Q'])
        board.wire(f'MJ{k}R.G', f'MJ{k}Q.G')

    # complements: inverters as columns, the two gates as series pairs over parallel pairs
    heading('complements', -40, -160)
    for k, (up, down) in enumerate((('MIEP', 'MIEN'), ('MI0P', 'MI0N'), ('MI1P', 'MI1N'), ('MXOP', 'MXON'))):
        stack(160 * k, 0, [up, down])
        board.wire(f'{up}.G', f'{down}.G')
    for x, (p1, p2, n1, n2) in ((700, ('MNORP1', 'MNORP2', 'MNORN1', 'MNORN2')),
                                (1000, ('MONP1', 'MONP2', 'MONN1', 'MONN2'))):
        stack(x, 0, [p1, p2, n1])
        put(n2, x + 120, 2 * STEP)
        join(f'{n2}.D', f'{n1}.D')

    # bias: 1 uA from VBO into the sink diode
    heading('bias', 1400, -160)
    stack(1440, 0, ['MB1', 'MB2'])
    diode('MB2')
    put('MB3', 1560, STEP)
    join('MB3.D', 'MB2.D')

    # buffer: MF follows G, MR1 copies it back down to gbuf
    heading('buffer', 1760, -160)
    stack(1800, 0, ['MT1', 'MF'])
    stack(1960, 0, ['MT2', 'MR1', 'MS1'])
    diode('MR1')
    join('MT2.D', 'MT1.D')
    put('MS2', 2080, 2 * STEP)
    put('MS3', 2200, 2 * STEP)
    join('MS3.D', 'MS1.D')
    put('MHT', 2360, 0)
    put('MHB', 2360, 2 * STEP)

    # pull-down reference: V_w below gbuf, with the copy of MXD
    heading('down reference', -40, 440)
    stack(0, 600, ['MPD1', 'MR2D'])
    diode('MR2D')
    stack(200, 600, ['MPD2', 'RWD', 'MSD'])
    join('MPD2.D', 'MPD1.D')
    put('CQD', 340, 600 + 2 * STEP)
    join('CQD.c0', 'RWD.M', corner='vh')
    put('MHD', 460, 600 + 2 * STEP)

    # pull-down conveyor: A through MXD into the PMOS mirror, then the NMOS output mirror
    heading('down conveyor', 660, 440)
    stack(700, 600, ['MKD', 'MKD2'])
    stack(860, 500, ['MDPD', 'MSXD', 'MXD'], flips=('MDPD',))
    diode('MDPD')
    join('MKD.D', 'MSXD.D')
    put('MPKD', 980, 500 + 2 * STEP)
    join('MPKD.D', 'MXD.D')
    join('MPKD.S', 'MXD.S')
    stack(1100, 500, ['MMPD', 'MDND'], flips=('MDND',))
    board.wire('MDPD.G', 'MMPD.G')
    diode('MDND')
    for x, names in ((1260, ['MOD1', 'MSD1']), (1400, ['MOD2', 'MSD2'])):
        stack(x, 600, names)
    put('MOD3', 1540, 600)
    board.gate_bus(['MDND', 'MOD1', 'MOD2', 'MOD3'], 550)
    join('MOD3.S', 'MOD2.S')
    put('MTD', 1100, 800)
    put('MHND', 1220, 900)
    put('MHM', 860, 900)
    put('MPS1D', 1680, 600)
    put('MPS2D', 1800, 600)

    # pull-up reference: 0.24 V above gbuf, less the VSG of the copy of MXU
    heading('up reference', -40, 1100)
    stack(0, 1260, ['MPU1', 'RWU'])
    stack(200, 1260, ['MPU2', 'MR2U', 'MSU'])
    diode('MR2U')
    join('MPU2.D', 'MPU1.D')
    put('CQU', 340, 1260 + 2 * STEP)
    join('CQU.c0', 'MR2U.D', corner='vh')
    put('MHU', 460, 1260 + 2 * STEP)

    # pull-up conveyor: A through MXU into the NMOS mirror, then the PMOS output mirror
    heading('up conveyor', 660, 1100)
    stack(860, 1260, ['MXU', 'MSXU', 'MDNU'], flips=('MDNU',))
    diode('MDNU')
    put('DWU', 980, 1160)
    join('DWU.m', 'MXU.S', corner='vh')
    stack(700, 1260, ['MKU2', 'MKU'])
    join('MKU.D', 'MSXU.S')
    put('MPKU', 700, 1560)
    stack(1100, 1360, ['MDPU', 'MMNU'], flips=('MDPU',))
    board.wire('MDNU.G', 'MMNU.G')
    diode('MDPU')
    for x, names in ((1260, ['MSU1', 'MOU1']), (1400, ['MSU2', 'MOU2'])):
        stack(x, 1260, names)
    put('MOU3', 1540, 1360)
    board.gate_bus(['MDPU', 'MOU1', 'MOU2', 'MOU3'], 1310)
    join('MOU3.S', 'MOU2.S')
    put('MTU', 1100, 1160)
    put('MHPU', 1220, 1160)
    put('MHUM', 860, 1560)
    put('MPS1U', 1680, 1260)
    put('MPS2U', 1800, 1260)

    # R and C_F from A to G
    heading('series', 2000, 440)
    put('R1', 2040, 600)
    put('CF', 2160, 600)
    join('CF.c0', 'R1.P')
    join('CF.c1', 'R1.M')

    heading('loads', 2000, 1100)
    for k, name in enumerate(['CWA', 'CWG', 'CWUG', 'CWDG', 'CWUR', 'CWDR', 'CWON']):
        put(name, 2040 + 120 * k, 1260)

    return board.finished()


if __name__ == '__main__':
    draw().write('sink_ccii')
