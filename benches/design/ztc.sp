Geodrop ztc: the zero-TC point of the divider's diode-connected sg13_hv_pmos devices
* Each device as it sits in gdr_gain: gate = drain at GND, source and n-well tied together
* at VSG, swept 0..2.5 V at -40, 27 and 125 C (tt).  xa has the size of MP1 (w=2u l=7.5u),
* xb that of MP2 (w=10u l=6u); a 0 V source in each source lead reads its drain current.
* The ZTC point is the VSG where the -40 C and 125 C currents cross; printed for both sizes
* with the 27 C current there.  Writes ztc.dat (VSG and the six currents, A) in the run
* folder for doc/plots/ztc.py.  Run from a folder holding the kit's .spiceinit, PDK set.
.lib cornerMOShv.lib mos_tt
vsg s 0 dc 0
vma s sa dc 0
vmb s sb dc 0
xa 0 0 sa sa sg13_hv_pmos w=2u l=7.5u
xb 0 0 sb sb sg13_hv_pmos w=10u l=6u
.control
set num_threads=1
option temp=-40
dc vsg 0 2.5 2m
option temp=27
dc vsg 0 2.5 2m
option temp=125
dc vsg 0 2.5 2m
* dc1, dc2, dc3 are -40, 27, 125 C; the crossing is where cold minus hot changes sign
setplot dc3
let ia_m40 = dc1.i(vma)
let ia_27 = dc2.i(vma)
let ia_125 = i(vma)
let ib_m40 = dc1.i(vmb)
let ib_27 = dc2.i(vmb)
let ib_125 = i(vmb)
let da = ia_m40 - ia_125
let db = ib_m40 - ib_125
meas dc mp1_vsg find v(s) when da=0 cross=last
meas dc mp1_id find ia_27 when da=0 cross=last
meas dc mp2_vsg find v(s) when db=0 cross=last
meas dc mp2_id find ib_27 when db=0 cross=last
let mp1_ua = mp1_id*1e6
let mp2_ua = mp2_id*1e6
echo "mp1_ztc_vsg_v = $&mp1_vsg"
echo "mp1_ztc_id_ua = $&mp1_ua"
echo "ztc_vsg_v = $&mp2_vsg"
echo "ztc_id_ua = $&mp2_ua"
wrdata ztc.dat ia_m40 ia_27 ia_125 ib_m40 ib_27 ib_125
.endc
.end
