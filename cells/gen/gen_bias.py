"""Types out cells/sink_bias.sch."""
from grid import Sheet

s = Sheet('gen_bias.py', 'VDD VSS IREF EN ENB VP VPC VCN VBO'.split(), x0=0, y0=0)

s.section('Enable inverter')
s.nmos('MN1', 'ENB', 'EN', 'VSS', '4u', '0.6u', note='L 0.6u, sees 3.6 V')
s.pmos('MP1', 'ENB', 'EN', 'VDD', '8u', '0.5u', note='ENB runs to every block')

s.section('Reference cell, sensed at the cascode drain')
s.pmos('MR1', 'R1', 'VP', 'VDD', '4.955u', '8u', note='W 0.9 % under the unit, see below')
s.pmos('MR2', 'RX', 'VP', 'R1', '4.955u', '8u', note='2 series by 2 parallel')
s.pmos('MR3', 'R3', 'VP', 'VDD', '4.955u', '8u')
s.pmos('MR4', 'RX', 'VP', 'R3', '4.955u', '8u')
s.pmos('MR5', 'IREF', 'VPCR', 'RX', '10u', '0.5u', note='unit cascode, same V_SD as the DAC')
s.pmos('MR6', 'IREF', 'EN', 'VP', '1u', '0.5u', note='diode connection in power-down')
s.pmos('MR7', 'IREF', 'IREF', 'VP', '1u', '2u', note='start-up, off once VP is near IREF')
s.rppd('RR1', 'IREF', 'RZ', '0.5e-6', '96e-6', note='50 kOhm, zero of the reference loop')
s.cmim('CR1', 'RZ', 'VSS', '18.3e-6', '18.3e-6', note='0.5 pF, sets the reference loop')
s.remark('At W = 5u the stack carried 0.8 to 1.0 % more than one unit at the same gate and V_SD\n'
         '(dac_op, every corner), which we put down to weaker velocity saturation at twice the length.\n'
         'W = 4.955u brings the DAC error under 0.1 %.')

s.section('VP buffer')
s.pmos('MV1', 'NB', 'VP', 'SB', '10u', '8u', note='two unit copies, 6.4 uA')
s.pmos('MV2', 'SB', 'ENB', 'VDD', '2u', '0.5u', note='cuts the copy')
s.nmos('MV3', 'NB', 'NB', 'VSS', '4u', '2u', note='tail reference')
s.nmos('MV4', 'NB', 'ENB', 'VSS', '1u', '0.6u', note='NB to VSS')
s.nmos('MV5', 'VT', 'NB', 'VSS', '20u', '2u', ng=2, note='32 uA tail')
s.nmos('MV6', 'VM', 'IREF', 'VT', '20u', '1u', ng=2, note='+ input, sense node')
s.nmos('MV7', 'VP', 'VP', 'VT', '20u', '1u', ng=2, note='- input, unity gain')
s.pmos('MV8', 'VM', 'VM', 'VDD', '4u', '1u', note='small gates, fast on wake')
s.pmos('MV9', 'VP', 'VM', 'VDD', '4u', '1u')
s.remark('The buffer holds VP at the sense node IREF of the reference, and delivers the channel charge\n'
         'that the 31 DAC units hand back on wake. The reference then only has to correct IREF.\n'
         'In power-down MR6 makes the reference a diode again, and the buffer draws nothing.')

s.section('VCN string')
s.pmos('MS1', 'S1', 'VP', 'VDD', '5u', '8u', note='unit copy, 3.2 uA')
s.pmos('MS2', 'VCN', 'ENB', 'S1', '2u', '0.5u', note='string switch')
s.rppd('RS1', 'VCN', 'N2', '0.5e-6', '175e-6', note='91 kOhm, 0.29 V')
s.nmos('MS4', 'N2', 'N2', 'VSS', '2u', '8u', note='near its zero-TC point at 3.2 uA')
s.nmos('MS5', 'VCN', 'ENB', 'VSS', '1u', '0.6u', note='VCN to VSS')
s.nmos('MS6', 'N2', 'ENB', 'VSS', '1u', '0.6u', note='cuts the NMOS copies')
s.remark('V_GS of the input cascode MC at code 31 plus V_DSsat of M20 there hardly moves with\n'
         'temperature, so VCN is taken from a diode that sits near its zero-TC point and an rppd drop.\n'
         'DIN then keeps M20 100 mV above V_DSsat when hot, and falls back when cold (operating).')

s.section('VPCR, self-biased cascode replica at 1.6 uA')
s.nmos('MQ1', 'VPCR', 'N2', 'Q3', '2u', '8u', note='MS4 at 2.05 times its length, sets 1.6 uA')
s.nmos('MQ8', 'Q3', 'N2', 'VSS', '2u', '8.4u')
s.pmos('MQ2', 'Q1', 'VPCR', 'Q0', '5u', '8.2u', note='triode, 24.6u in all sets the unit V_SD')
s.pmos('MQ6', 'Q0', 'VPCR', 'QT', '5u', '8.2u', note='three in series, L within the model')
s.pmos('MQ7', 'QT', 'VPCR', 'VDD', '5u', '8.2u')
s.pmos('MQ3', 'Q2', 'VPCR', 'Q1', '5u', '0.5u', note='half a unit cascode')
s.pmos('MQ4', 'VPCR', 'ENB', 'Q2', '2u', '0.5u', note='cuts the stack')
s.nmos('MQ5', 'VPCR', 'ENB', 'VSS', '1u', '0.6u', note='VPCR to VSS')
s.cmim('CV1', 'VPCR', 'VSS', '11.5e-6', '11.5e-6', note='0.2 pF')
s.remark('VPCR goes to VSS in power-down, so the reference keeps its 3.2 uA and VP holds.\n'
         'On wake VPC shares its charge with CV1 and lands under its target, where the PMOS stack\n'
         'pulls up hard. MQ2, MQ6 and MQ7 put the DAC units 0.116 to 0.146 V above V_DSsat (dac_op).')

s.section('VPC, transmission gate from VPCR, VDD in power-down')
s.nmos('MG1', 'VPC', 'EN', 'VPCR', '2u', '0.6u', note='transmission gate')
s.pmos('MG2', 'VPC', 'ENB', 'VPCR', '2u', '0.5u')
s.pmos('MG3', 'VPC', 'EN', 'VDD', '2u', '0.5u', note='cuts the DAC cascodes')

s.section('VBO')
s.nmos('MB1', 'VBO', 'N2', 'VSS', '1.25u', '8u', note='2.0 uA copy of MS4')
s.pmos('MB2', 'VBO', 'VBO', 'VDD', '2u', '2u', note='same size as its loads')
s.pmos('MB3', 'VBO', 'EN', 'VDD', '1u', '0.5u', note='VBO to VDD')

s.section('Wire loads, 0.1 fF/um')
s.cpara('CW1', 'VP', '20f')
s.cpara('CW5', 'IREF', '10f')
s.cpara('CW2', 'VPCR', '10f')
s.cpara('CW3', 'N2', '10f')
s.cpara('CW4', 'ENB', '20f')

s.write('sink_bias')
