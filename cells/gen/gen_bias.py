"""Types out cells/sink_bias.sch: the device table, then the drawing of its groups."""
from grid import Drawing, N, P, R, C, CP

# (name, kind, pins, params, note); mos pins d g s b, rppd p m, caps c0 c1
rows = [
 ('# enable', 'EN input stage and inverters'),
 ('ME1', P, 'ENS EN VDD VDD', 'w=0.3u l=10u', 'weak, so 0.3 VDD on EN draws 0.5 uA at ff_hot'),
 ('ME2', N, 'ENS EN VSS VSS', 'w=0.3u l=10u', 'one device, a stack node floats in power-down'),
 ('ME4', P, 'ENI ENS VDD VDD', 'w=2u l=0.5u', 'full-swing EN'),
 ('ME5', N, 'ENI ENS VSS VSS', 'w=1u l=0.6u', 'L 0.6u, sees 3.6 V'),
 ('MP1', P, 'ENB ENI VDD VDD', 'w=8u l=0.5u', 'ENB runs to every block'),
 ('MN1', N, 'ENB ENI VSS VSS', 'w=4u l=0.6u', 'L 0.6u, sees 3.6 V'),
 ('# reference', 'Reference cell, sensed at the cascode drain'),
 ('MR1', P, 'R1 VP VDD VDD', 'w=4.955u l=8u', 'W 0.9 % under the unit, see the note'),
 ('MR2', P, 'RX VP R1 VDD', 'w=4.955u l=8u', '2 series by 2 parallel'),
 ('MR3', P, 'R3 VP VDD VDD', 'w=4.955u l=8u', None),
 ('MR4', P, 'RX VP R3 VDD', 'w=4.955u l=8u', None),
 ('MR5', P, 'IREF VPCR RX VDD', 'w=10u l=0.5u', 'unit cascode, same V_SD as the DAC'),
 ('MR6', P, 'IREF ENI VP VDD', 'w=1u l=0.5u', 'diode connection in power-down'),
 ('MR7', P, 'IREF IREF VP VDD', 'w=1u l=2u', 'start-up, off once VP is near IREF'),
 ('RR1', R, 'IREF RZ', 'w=0.5e-6 l=96e-6', '50 kOhm, zero of the reference loop'),
 ('CR1', C, 'RZ VDD', 'w=18.3e-6 l=18.3e-6', '0.5 pF, sets the reference loop'),
 ('# buffer', 'VP buffer'),
 ('MV2', P, 'SB ENB VDD VDD', 'w=2u l=0.5u', 'cuts the copy'),
 ('MV1', P, 'NB VP SB VDD', 'w=10u l=8u', 'two unit copies, 6.4 uA'),
 ('MV3', N, 'NB NB VSS VSS', 'w=4u l=2u', 'tail reference'),
 ('MV4', N, 'NB ENB VSS VSS', 'w=1u l=0.6u', 'NB to VSS'),
 ('MV8', P, 'VM VM VDD VDD', 'w=4u l=1u', 'small gates, fast on wake'),
 ('MV9', P, 'VPO VM VDD VDD', 'w=4u l=1u', 'output, VPO joins VP in the assembly'),
 ('MV6', N, 'VM IREF VT VSS', 'w=20u l=1u ng=2', '+ input, sense node'),
 ('MV7', N, 'VPO VP VT VSS', 'w=20u l=1u ng=2', '- input on VP, unity gain once joined'),
 ('MV5', N, 'VT NB VSS VSS', 'w=20u l=2u ng=2', '32 uA tail'),
 ('# string', 'VCN string'),
 ('MS1', P, 'S1 VP VDD VDD', 'w=5u l=8u', 'unit copy, 3.2 uA'),
 ('MS2', P, 'VCN ENB S1 VDD', 'w=2u l=0.5u', 'string switch'),
 ('RS1', R, 'VCN N2', 'w=0.5e-6 l=175e-6', '91 kOhm, 0.29 V'),
 ('MS4', N, 'N2 N2 VSS VSS', 'w=2u l=8u', 'near its zero-TC point at 3.2 uA'),
 ('MS5', N, 'VCN ENB VSS VSS', 'w=1u l=0.6u', 'VCN to VSS'),
 ('MS6', N, 'N2 ENB VSS VSS', 'w=1u l=0.6u', 'cuts the NMOS copies'),
 ('# replica', 'VPCR, self-biased cascode replica at 1.6 uA'),
 ('MQ7', P, 'QT VPCR VDD VDD', 'w=5u l=8.2u', 'three in series, L within the model'),
 ('MQ6', P, 'Q0 VPCR QT VDD', 'w=5u l=8.2u', None),
 ('MQ2', P, 'Q1 VPCR Q0 VDD', 'w=5u l=8.2u', 'triode, 24.6u in all sets the unit V_SD'),
 ('MQ3', P, 'Q2 VPCR Q1 VDD', 'w=5u l=0.5u', 'half a unit cascode'),
 ('MQ4', P, 'VPCR ENB Q2 VDD', 'w=2u l=0.5u', 'cuts the stack'),
 ('MQ1', N, 'VPCR N2 Q3 VSS', 'w=2u l=8u', 'MS4 at 2.05 times its length, sets 1.6 uA'),
 ('MQ8', N, 'Q3 N2 VSS VSS', 'w=2u l=8.4u', None),
 ('MQ5', N, 'VPCR ENB VSS VSS', 'w=1u l=0.6u', 'VPCR to VSS'),
 ('CV1', C, 'VPCR VSS', 'w=11.5e-6 l=11.5e-6', '0.2 pF, to VSS for the cold operating point at code 1'),
 ('# vpc', 'VPC, transmission gate from VPCR, VDD in power-down'),
 ('MG3', P, 'VPC ENI VDD VDD', 'w=2u l=0.5u', 'cuts the DAC cascodes'),
 ('MG1', N, 'VPC ENI VPCR VSS', 'w=2u l=0.6u', 'transmission gate'),
 ('MG2', P, 'VPC ENB VPCR VDD', 'w=2u l=0.5u', None),
 ('# vbo', 'VBO'),
 ('MB2', P, 'VBO VBO VDD VDD', 'w=2u l=2u', 'same size as its loads'),
 ('MB1', N, 'VBO N2 VSS VSS', 'w=1.25u l=8u', '2.0 uA copy of MS4'),
 ('MB3', P, 'VBO ENI VDD VDD', 'w=1u l=0.5u', 'VBO to VDD'),
 ('# loads', 'Wire loads, 0.1 fF/um'),
 ('CW1', CP, 'VP VSS', 'C=20f', None),
 ('CW5', CP, 'IREF VSS', 'C=10f', None),
 ('CW2', CP, 'VPCR VSS', 'C=10f', None),
 ('CW3', CP, 'N2 VSS', 'C=10f', None),
 ('CW4', CP, 'ENB VSS', 'C=20f', None),
]


def draw():
    """The sheet, drawn group by group from IREF outwards."""
    board = Drawing('gen_bias.py', 'VDD VSS IREF EN ENB VPO VP VPC VCN VBO'.split(), rows)
    heading, put, stack, join, diode = board.heading, board.put, board.stack, board.join, board.diode
    note = board.sheet.note
    step = board.STEP

    heading('enable', -40, -160)
    stack(0, 0, ['ME1', 'ME2'])
    board.wire('ME1.G', 'ME2.G')
    stack(0, 400, ['ME4', 'ME5'])
    board.wire('ME4.G', 'ME5.G')
    stack(0, 640, ['MP1', 'MN1'])
    board.wire('MP1.G', 'MN1.G')

    # reference: two series pairs in parallel under the unit cascode, sensed at IREF
    heading('reference', 160, -160)
    stack(200, 0, ['MR1', 'MR2', 'MR5'])
    stack(340, 0, ['MR3', 'MR4'])
    join('MR4.D', 'MR2.D')
    put('MR6', 500, 2 * step)
    put('MR7', 640, 2 * step)
    join('MR6.D', 'MR5.D')
    join('MR7.D', 'MR6.D')
    join('MR7.S', 'MR6.S')
    diode('MR7')
    stack(200, 4 * step, ['RR1', 'CR1'])
    join('RR1.P', 'MR5.D', corner='vh')
    note(160, 600, 'At W = 5u the stack carried 0.8 to 1.0 % more than one unit at the same gate and V_SD\n'
                   '(dac_op, every corner), which we put down to weaker velocity saturation at twice the length.\n'
                   'W = 4.955u brings the DAC error under 0.1 %.')

    # buffer: copy and tail reference, then the NMOS pair under its PMOS mirror
    heading('buffer', 860, -160)
    stack(900, 0, ['MV2', 'MV1', 'MV3'], flips=('MV3',))
    diode('MV3')
    put('MV4', 1040, 3 * step)
    join('MV4.D', 'MV3.D', corner='vh')
    stack(1160, 0, ['MV8', 'MV6', 'MV5'], flips=('MV8',))
    diode('MV8')
    board.wire('MV3.G', 'MV5.G')
    stack(1320, 0, ['MV9', 'MV7'])
    board.wire('MV8.G', 'MV9.G')
    join('MV7.S', 'MV6.S')
    note(860, 600, 'The buffer holds VP at the sense node IREF of the reference, and delivers the channel charge\n'
                   'that the 31 DAC units hand back on wake. The reference then only has to correct IREF.\n'
                   'In power-down MR6 makes the reference a diode again, and the buffer draws nothing.')

    # VCN: a unit copy into an rppd drop over a diode near its zero-TC point
    heading('string', 1560, -160)
    stack(1600, 0, ['MS1', 'MS2', 'RS1', 'MS4'])
    diode('MS4')
    put('MS5', 1740, 2 * step)
    put('MS6', 1740, 4 * step)
    join('MS5.D', 'MS2.D')
    note(1560, 600, 'V_GS of the input cascode MC at code 31 plus V_DSsat of M20 there hardly moves with\n'
                    'temperature, so VCN is taken from a diode that sits near its zero-TC point and an rppd drop.\n'
                    'DIN then keeps M20 100 mV above V_DSsat when hot, and falls back when cold (operating).')

    # VPCR: the triode stack and half a unit cascode on a 1.6 uA NMOS copy
    heading('replica', -40, 840)
    stack(0, 1000, ['MQ7', 'MQ6', 'MQ2', 'MQ3', 'MQ4', 'MQ1', 'MQ8'])
    board.wire('MQ7.G', 'MQ3.G')
    board.wire('MQ1.G', 'MQ8.G')
    put('MQ5', 160, 1000 + 5 * step)
    join('MQ5.D', 'MQ1.D')
    put('CV1', 280, 1000 + 5 * step)
    join('CV1.c0', 'MQ5.D')
    note(-40, 1760, 'VPCR goes to VSS in power-down, so the reference keeps its 3.2 uA and VP holds.\n'
                    'On wake VPC shares its charge with CV1 and lands under its target, where the PMOS stack\n'
                    'pulls up hard. MQ2, MQ6 and MQ7 put the DAC units 0.116 to 0.146 V above V_DSsat (dac_op).')

    # VPC: transmission gate from VPCR, pulled to VDD in power-down
    heading('vpc', 560, 840)
    stack(600, 1000, ['MG3', 'MG1'])
    put('MG2', 760, 1000 + step)

    heading('vbo', 1000, 840)
    stack(1040, 1000, ['MB2', 'MB1'])
    diode('MB2')
    put('MB3', 1180, 1000)
    join('MB3.D', 'MB2.D')

    heading('loads', 1400, 840)
    for k, name in enumerate(['CW1', 'CW5', 'CW2', 'CW3', 'CW4']):
        put(name, 1440 + 120 * k, 1000)
    return board.finished()


if __name__ == '__main__':
    draw().write('sink_bias')
