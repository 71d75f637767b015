"""Types out cells/sink_core.sch."""
from grid import Sheet

unit = dict(w='40u', l='4u', ng=4)
cascode = dict(w='80u', l='0.5u', ng=8)
ports = 'VDD VSS VBO ENB A VCN G DIN DOUT CGO CG OUT'.split()
s = Sheet('gen_core.py', ports, columns=8)

s.section('Input side')
s.nmos('MC', 'A', 'VCN', 'DIN', '40u', '0.5u', ng=4, note='fixed: the VCN replica in sink_bias copies it')
s.nmos('M20', 'DIN', 'G', 'VSS', **unit, note='unit 40u/4u, 160 um2 sets the mirror sigma')

s.section('Output units')
for index in range(20):
    s.nmos(f'M21_{index + 1}', 'DOUT', 'G', 'VSS', **unit,
           note='twenty separate units, each its own mismatch draw' if index == 0 else None)

s.section('Array dummies')
for index in range(24):
    s.nmos(f'MD{index + 1}', 'VSS', 'VSS', 'VSS', **unit,
           note='ring of 24 around the 3 by 7 centroid block' if index == 0 else None)

s.section('Output cascode')
for index in range(20):
    s.nmos(f'M23_{index + 1}', 'OUT', 'CG', 'DOUT', **cascode,
           note='20 x 80u at L 0.5u, IC near 2 at 1.984 mA' if index == 0 else None)
s.remark('M23 runs at gm/ID near 15 /V at tt, so VGS is only about 0.1 V above VT\n'
         'and the OTA output can still reach CG at the slow corners.')

s.section('Power-down')
s.nmos('MPG', 'G', 'ENB', 'VSS', '1u', '0.6u', note='L 0.6u, ENB sees 3.6 V; narrow for low leakage')
s.nmos('MPC', 'CG', 'ENB', 'VSS', '1u', '0.6u', note='same as MPG')
s.nmos('MPD', 'DOUT', 'ENB', 'VSS', '1u', '0.6u', note='same as MPG, DOUT would float between M21 and M23')

s.section('OTA tail, ten 2 uA VBO units')
for index in range(10):
    s.pmos(f'MT{index + 1}', 'TAIL', 'VBO', 'VDD', '2u', '2u',
           note='copy of the 2u/2u VBO diode' if index == 0 else None)

s.section('OTA pair and load')
s.pmos('M1', 'MIRROR', 'DIN', 'TAIL', '80u', '6u', ng=8, note='L 6u keeps M2 gds low for 50 dB')
s.pmos('M2', 'CGO', 'DOUT', 'TAIL', '80u', '6u', ng=8, note='at 8u the pair pole enters the loop')
s.nmos('M3', 'MIRROR', 'MIRROR', 'VSS', '4u', '8u', note='VGS near CG, small systematic offset')
s.nmos('M4', 'CGO', 'MIRROR', 'VSS', '4u', '8u', note='small area, mirror pole above crossover')
s.cmim('CC', 'CGO', 'VSS', '22e-6', '22e-6', note='0.73 pF, drain-loop crossover 3 to 7 MHz')

s.write('sink_core')
