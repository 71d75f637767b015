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
    s.pmos(f'MD{bit}', 'VSS', f'CT{bit}', f'Y{bit}', f'{2 * size}u', '0.5u', ng=switch_fingers,
           note='to VSS')
    s.nmos(f'MN{bit}', f'CB{bit}', f'CT{bit}', 'VSS', '1u', '0.6u', note='L 0.6u, sees 3.6 V')
    s.pmos(f'MP{bit}', f'CB{bit}', f'CT{bit}', 'VDD', '2u', '0.5u')

    # input stage: a weak NOR with ENB, then a full-swing inverter
    s.pmos(f'MIE{bit}', f'KP{bit}', 'ENB', 'VDD', '1u', '0.5u', note='no crowbar in power-down')
    s.nmos(f'MIK{bit}', f'KP{bit}', 'ENB', 'VSS', '0.3u', '0.6u', note='KP defined in power-down')
    s.pmos(f'MIP{bit}', f'KB{bit}', f'code{bit}', f'KP{bit}', '0.5u', '2u',
           note='1.3 uA at 0.3 VDD, ff_hot; 2 ns with the next stage')
    s.nmos(f'MIN{bit}', f'KB{bit}', f'code{bit}', 'VSS', '0.3u', '4u', note='threshold near 0.48 VDD')
    s.nmos(f'MIH{bit}', f'KB{bit}', 'ENB', 'VSS', '0.5u', '0.6u', note='holds KB low in power-down')
    s.pmos(f'MRP{bit}', f'CT{bit}', f'KB{bit}', 'VDD', '2u', '0.5u', note='full-swing code, high in power-down')
    s.nmos(f'MRN{bit}', f'CT{bit}', f'KB{bit}', 'VSS', '1u', '0.6u', note='L 0.6u, sees 3.6 V')

s.section('Wire loads, 0.1 fF/um')
s.cpara('CW1', 'VP', '30f', note='across 31 units')
s.cpara('CW2', 'VPC', '20f')
s.cpara('CW3', 'A', '20f')
s.write('sink_dac')
