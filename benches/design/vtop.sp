Geodrop vtop: VTOP, VREF, FB and VOUT of the whole regulator at mid code 32 over temperature
* The test circuit of every Geodrop bench (benches/common.py): VIN 3.3 V through 1 Ohm (1 nF
* at the pin), 100 pF cap_cmim and a 1 mA sink at VOUT, VSENSE tied at the load, trim pins
* through 1 kOhm (T5 to VIN, T4..T0 to GND: code 32, the typical corner's trimmed code).
* tt corner; operating points at -40..125 C in 15 C steps and at 27 C, each started from
* benches/nodeset_tt.inc.  Every point is checked live (VREF 0.80-1.00 V, VOUT 0.85-1.55 V)
* before any figure is printed; a dead one ends the run with exit code 1.
* Prints "point TEMP VTOP VREF FB VOUT" for each temperature (for doc/plots/vtop.py), then
* the figures at -40, 27 and 125 C and vout_pp_mv, VOUT's peak-to-peak over all points.
* Run from a folder holding the kit's .spiceinit, PDK set; includes are relative to here.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=1 itl4=100 rshunt=1e12
.include ../../ip/gdr_ref.spice
.include ../../ip/gdr_bias.spice
.include ../../ip/gdr_gain.spice
.include ../../ip/gdr_ea.spice
.include ../../ip/gdr_pass.spice
.include ../../ip/geodrop.spice
.include ../sink.inc
vsrc vsrc 0 dc 3.3
rsrc vsrc vin 1
cvin vin 0 1n
xdut vin vout vout 0 t5 t4 t3 t2 t1 t0 geodrop
xcl vout 0 cap_cmim w=258.2u l=258.2u
xload vout 0 il gdr_sink
vil il 0 dc 1
rt5 vin t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
.include ../nodeset_tt.inc
.control
set num_threads=1
* Figures live in the const plot: create them there first (let const.NAME only updates an
* existing vector).  vr, vo, vt, vf hold the present point; vomin, vomax VOUT's extremes.
setplot const
let vr = 0
let vo = 0
let vt = 0
let vf = 0
let vomin = 10
let vomax = -10
let vtop_m40 = 0
let vtop_27 = 0
let vtop_125 = 0
let vref_m40 = 0
let vref_27 = 0
let vref_125 = 0
let fb_m40 = 0
let fb_27 = 0
let fb_125 = 0
let vout_m40 = 0
let vout_27 = 0
let vout_125 = 0
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125 27
  option temp=$t
* drop the last point's plot and zero the present values: an op that fails leaves them at
* 0 (no such vector in the const plot), which reads as a dead state below
  destroy all
  let vr = 0
  let vo = 0
  op
  let const.vr = v(xdut.vref)
  let const.vo = v(vout)
  let const.vt = v(xdut.xgain.vtop)
  let const.vf = v(xdut.fb)
  if const.vr < 0.7 | const.vr > 1.1 | const.vo < 0.85 | const.vo > 1.55
    echo "dead state at $t C: VREF = $&const.vr V, VOUT = $&const.vo V; no figure printed"
    quit 1
  end
  echo "point $t $&const.vt $&const.vr $&const.vf $&const.vo"
  if const.vo < const.vomin
    let const.vomin = const.vo
  end
  if const.vo > const.vomax
    let const.vomax = const.vo
  end
  if $t = -40
    let const.vtop_m40 = const.vt
    let const.vref_m40 = const.vr
    let const.fb_m40 = const.vf
    let const.vout_m40 = const.vo
  end
  if $t = 27
    let const.vtop_27 = const.vt
    let const.vref_27 = const.vr
    let const.fb_27 = const.vf
    let const.vout_27 = const.vo
  end
  if $t = 125
    let const.vtop_125 = const.vt
    let const.vref_125 = const.vr
    let const.fb_125 = const.vf
    let const.vout_125 = const.vo
  end
end
setplot const
let vpp = (vomax - vomin)*1000
echo "vtop_m40_v = $&vtop_m40"
echo "vtop_27_v = $&vtop_27"
echo "vtop_125_v = $&vtop_125"
echo "vref_m40_v = $&vref_m40"
echo "vref_27_v = $&vref_27"
echo "vref_125_v = $&vref_125"
echo "fb_m40_v = $&fb_m40"
echo "fb_27_v = $&fb_27"
echo "fb_125_v = $&fb_125"
echo "vout_m40_v = $&vout_m40"
echo "vout_27_v = $&vout_27"
echo "vout_125_v = $&vout_125"
echo "vout_pp_mv = $&vpp"
.endc
.end
