# Geodrop model

The model predicts the trimmed output against temperature as a chain of the blocks' own
transfer curves. Each curve comes from a simulation of that block at the run's corner, with
its real bias and its next stage (or that stage's input device) as its load, and never from
the whole regulator's tempco run that the model is compared with. The code is in
`model/geodrop.py`, the mismatch part in `model/mismatch.py`, and the runs that feed it in
`benches/model_bench.py`.

## Equations

VREF(T) is the reference alone, biased into gdr_bias with IBG and IBE sunk by the input
devices of the gain stage and the error amplifier. A cubic spline through the 25 simulated
temperatures (−40 to 125 C, the tempco bench's grid) gives it at any temperature.

The gain stage sees VREF from a source held at V0(T) + δ, where V0(T) is the reference's
own VREF in the same run and δ is −10, 0 and +10 mV. At each temperature a parabola in δ
gives

    VTOP(VREF, T) = A(T) + B(T)·(VREF − V0(T)) + C(T)·(VREF − V0(T))²

B is the divider's small-signal gain, 1 + c = 3.5 in the square law and 3.17 to 3.21 in the
simulation at ff_hot (model bench at commit b89c10b). The same runs give the
mid-code tap ratio r_mid(T) = VSREF/VTOP, whose small drift (+1.4·10⁻³ from 27 to 125 C at
tt, model bench at commit 05c6dda) comes from the switches' resistance. The tap ratio at every code, r(code), is
read at 27 C from 16 runs, each a DC sweep of T1 and T0 with T5 to T2 set.

The error amplifier and pass device run in unity gain at 1 mA and 100 pF with VSREF from a
source at 1.15, 1.20 and 1.25 V. A line through the three points gives

    VOUT = VOS(T) + G(T)·VSREF

G lies within 2·10⁻⁵ of 1 and VOS between −0.19 and −0.06 mV at tt (model bench at commit
05c6dda), so the amplifier adds little. The output is then

    VOUT(code, T) = VOS(T) + G(T)·r(code)·(r_mid(T)/r_mid(27 C))·VTOP(VREF(T), T)

The production trim of `model/trim.py` on VOUT(32, 27 C) gives the model's own code. The
comparison with the transistors is made at the code that the trim picked for the
transistors, so that a half-step difference in the trim decision is not counted as a model
error, and the model's own code is printed beside it (code_model). In the CI run at commit
3d06efe the two codes agree at every corner.

## Divider of resistors

With an rhigh divider of the same gain in place of MP1 and MP2, like resistors hold
VTOP/VREF constant, so VTOP(T) = VREF(T)·VTOP(27 C)/VREF(27 C). The model trims that part
in the same way and prints its window (rhigh_window_mv). It is the uncompensated design, and
the figure shows what the PMOS divider buys: 133.8 mV against 3.63 mV at tt in the CI run at
commit 3d06efe.

## The on-die search

In test mode the successive-approximation search keeps each trial bit, MSB first, while the
output at the trial code is below VTRIM plus the comparator's offset (`model/trim.py`,
`search`). On a monotonic output it ends on the highest code below VTRIM + Vos, so with
VTRIM = 1.200 V + LSB_typ/2 its error is

    |VOUT(code) − 1.200 V| ≤ LSB − LSB_typ/2 + |Vos|

for the part's own step LSB. The model runs the search on its VOUT(code, 27 C) from the
block runs of the corner, with Vos at 0 (search_error_mv) and at ±1.0 mV, the cmp_offset
row's bound (search_worst_mv, row model_search). The step's spread over the codes is in
VOUT(code) itself; the settling residual is not modelled, since the logic gives each trial
40 us against a tap time constant of at most 4.3 us.

## Noise

The three block runs also run `.noise` at 27 C. The reference gives its density at VREF.
The gain stage gives its own density at VSREF with the reference's noise kept out (the
source that holds VREF is disconnected from the reference for this run), and the transfer
|dVSREF/dVREF| as the ratio of its output- and input-referred densities. The amplifier
gives its own density at VOUT and its transfer from VSREF. The output density is

    S_out = H_amp²·(H_gain²·S_ref + S_gain) + S_amp

integrated from 10 Hz to 100 kHz (noise_uv). The noise bench of the whole regulator is the
comparison.

## Mismatch and yield

`make yield` runs the three blocks in 40 mismatch samples each (the kit's mismatch sections,
seeds 101 to 140, apart from signoff's whole-regulator seeds). From each sample it keeps
the block's deviation from nominal on the temperature grid: VREF(T); VTOP(T) at the nominal
VREF(T); the relative mid-code tap ratio; and VOUT(T) at VSREF = 1.2 V. The blocks are
taken as independent. A model part draws each block's deviation as z·D/√N, with D the
block's N sample deviations and z a vector of N standard normals, which has the samples'
covariance about nominal. Each of the 10,000 parts is trimmed at 27 C and its window and
trimmed error are read. The yield is the share of parts within 30 mV and 8 mV.

The tap's mismatch is applied to every code as the mid-code ratio's relative deviation, and
the amplifier's as an offset, which is how both enter to first order. The block samples
leave out one effect of the whole circuit, the bias currents' mismatch seen by every block
at once, since each block's run draws its own bias.
