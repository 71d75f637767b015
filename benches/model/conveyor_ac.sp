* Tausink model: coupling of the conveyor's window references to A and G
.include ../reference.spice
.include conveyor_cells.spice

* A held at beyond above G, a unit AC voltage on A or on G
.param gate=1.0 beyond=0
va a 0 dc {gate+beyond} ac 0
vg g 0 dc {gate} ac 0

* unit AC currents into the references, for their own capacitance with A and G held
iup 0 x1.up_ref dc 0 ac 0
idn 0 x1.dn_ref dc 0 ac 0

.control
set num_threads=1
echo "gate_v beyond_v up_ref_v dn_ref_v up_a up_g dn_a dn_g drive_re drive_im up_c dn_c" > conveyor_refs.txt
* the references' DC slope against G, at the window's middle
foreach gate 0.95 1.05
  alterparam gate = $gate
  alterparam beyond = 0
  reset
  op
  let up_ref_v = v(x1.up_ref)
  let dn_ref_v = v(x1.dn_ref)
  echo "$gate 0 $&up_ref_v $&dn_ref_v 0 0 0 0 0 0 0 0" >> conveyor_refs.txt
end

* the capacitive share of A and of G at each point, and the drive's phase against A, at 20 MHz,
* above the references' recovery
alterparam gate = 1.0
foreach beyond -0.6 -0.5 -0.45 -0.4 -0.35 -0.3 -0.27 -0.24 -0.2 -0.1 0 0.1 0.2 0.24 0.27 0.3 0.32 0.35 0.4 0.45 0.5 0.6
  alterparam beyond = $beyond
  reset
  op
  let up_ref_v = v(x1.up_ref)
  let dn_ref_v = v(x1.dn_ref)
  set up_ref = "$&up_ref_v"
  set dn_ref = "$&dn_ref_v"
  alter va acmag = 1
  ac lin 1 20meg 20meg
  let up_a = real(v(x1.up_ref))
  let dn_a = real(v(x1.dn_ref))
  set share_up_a = "$&up_a"
  set share_dn_a = "$&dn_a"
  let drive_re = real(i(vg1) - i(vg2))
  let drive_im = imag(i(vg1) - i(vg2))
  set drive_re = "$&drive_re"
  set drive_im = "$&drive_im"
  alter va acmag = 0
  alter vg acmag = 1
  ac lin 1 20meg 20meg
  let up_g = real(v(x1.up_ref))
  let dn_g = real(v(x1.dn_ref))
  set share_up_g = "$&up_g"
  set share_dn_g = "$&dn_g"
  alter vg acmag = 0
  alter iup acmag = 1
  ac lin 1 20meg 20meg
  let up_c = imag(1 / v(x1.up_ref)) / (2 * pi * 20meg)
  set up_c = "$&up_c"
  alter iup acmag = 0
  alter idn acmag = 1
  ac lin 1 20meg 20meg
  let dn_c = imag(1 / v(x1.dn_ref)) / (2 * pi * 20meg)
  alter idn acmag = 0
  echo "1.0 $beyond $up_ref $dn_ref $share_up_a $share_up_g $share_dn_a $share_dn_g $drive_re $drive_im $up_c $&dn_c" >> conveyor_refs.txt
end
.endc
.end
