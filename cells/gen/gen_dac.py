"""Types out cells/sink_dac.sch."""
from grid import Sheet

s = Sheet('gen_dac.py', 'VDD VSS VP VPC ENB code0 code1 code2 code3 code4 A'.split(), columns=16, pitch_x=200)
groups = [1, 2, 4, 8, 16]
unit = 0
for bit, size in enumerate(groups):
    s.section(f'Bit {bit}, {size * 3.2:g} uA')
    for k in range(size):
        s.pmos(f'MU{unit}', f'X{bit}', 'VP', 'VDD', '5u', '8u',
               note='unit, 40 um2 for matching' if k == 0 else None)
        unit += 1
    switch_fingers = max(1, size // 4)
    s.pmos(f'MC{bit}', f'Y{bit}', 'VPC', f'X{bit}', f'{10 * size}u', '0.5u', ng=size,
           note='cascode, 10u a unit')
    s.pmos(f'MA{bit}', 'A', f'CB{bit}', f'Y{bit}', f'{2 * size}u', '0.5u', ng=switch_fingers,
           note='to A, 2u a unit')
    s.pmos(f'MD{bit}', 'VSS', f'code{bit}', f'Y{bit}', f'{2 * size}u', '0.5u', ng=switch_fingers,
           note='to VSS')
    s.nmos(f'MN{bit}', f'CB{bit}', f'code{bit}', 'VSS', '1u', '0.6u', note='L 0.6u, sees 3.6 V')
    s.pmos(f'MP{bit}', f'CB{bit}', f'code{bit}', 'VDD', '2u', '0.5u')

s.section('Wire loads, 0.1 fF/um')
s.cpara('CW1', 'VP', '30f', note='across 31 units')
s.cpara('CW2', 'VPC', '20f')
s.cpara('CW3', 'A', '20f')
s.write('sink_dac')
