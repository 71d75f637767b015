* The kit's ddnwpsub on a 23 x 15 um well (node a) against the project's
* one diode card on the same well (node b), both 0.6 V reverse biased.
* {kit_dio} and {cards} are filled in by tests/test_nwell_junction.py.
.lib {kit_dio} dio_tt
.include {cards}
va a 0 dc 0.6 ac 1
xkit a 0 ddnwpsub w=23u l=15u
vb b 0 dc 0.6 ac 1
dwell 0 b nwj area=345 pj=76
.option gmin=1e-18
.control
foreach t -40 27 125
  set temp=$t
  op
  let leak_kit = -i(va)
  let leak_cards = -i(vb)
  echo "leak_kit_$t = $&leak_kit"
  echo "leak_cards_$t = $&leak_cards"
  ac lin 1 1meg 1meg
  let cap_kit = -imag(i(va))/(2*pi*1e6)
  let cap_cards = -imag(i(vb))/(2*pi*1e6)
  echo "cap_kit_$t = $&cap_kit"
  echo "cap_cards_$t = $&cap_cards"
end
.endc
.end
