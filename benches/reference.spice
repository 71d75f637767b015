* Bench reference: 3.2 uA sunk from IREF, running out of compliance near VSS
vref IREF iref_sink 0
biref iref_sink 0 i = 3.2u * tanh(max(v(iref_sink), 0) / 50m)
