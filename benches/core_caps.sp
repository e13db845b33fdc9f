* Capacitors of the integrator core
.include spice/integrator.spice

* Every switch open and the amplifier powered down. Each window ramps one plate
* by 1 V/us while the plates around it are held at 0 V, so the current of a
* holding source is its coupling to the ramped plate, 1 nA for each fF.
vdd vdd 0 {vdd}
xint s fb fb vcm vr vdd vdd 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 csa csb vdd 0 integrator
vvcm vcm 0 0
vvr vr 0 0

* Cs: csa ramps in 0 to 1 us
vcsa csa 0 pwl(0 0 1u 1)
vcsb csb 0 0

* C2: fb ramps in 1 to 2 us
vfb fb 0 pwl(0 0 1u 0 2u 1)
vq xint.q 0 0

* C1 and C1+dC: l1 ramps in 2 to 3 us, l2 in 3 to 4 us, against r1, r2, s and q
vl1 xint.l1 0 pwl(0 0 2u 0 3u 1)
vl2 xint.l2 0 pwl(0 0 3u 0 4u 1)
vr1 xint.r1 0 0
vr2 xint.r2 0 0

* summing node: s ramps in 4 to 5 us
vs s 0 pwl(0 0 4u 0 5u 1)

* The other inner nodes float, so each gets a path to ground far above the
* ramps' 1 ps time constant of interest.
.option rshunt=1e12
.tran 5n 5u 0 5n

.control
save i(vcsb) i(vq) i(vfb) i(vs) i(vr1) i(vr2)
run

* A failed measure keeps its old value, so each one starts from a marker and is checked
let unset = 1e30
let failed = 0
foreach m i_cs i_c2 i_l1r1 i_l1r2 i_l1s i_l1q i_l2r1 i_l2r2 i_l2s i_l2q i_s i_sfb i_sq
  let $m = unset
end

echo "measuring Cs and C2"
meas tran i_cs avg i(vcsb) from=0.2u to=0.8u
meas tran i_c2 avg i(vq) from=1.2u to=1.8u

echo "measuring C1 and C1+dC"
meas tran i_l1r1 avg i(vr1) from=2.2u to=2.8u
meas tran i_l1r2 avg i(vr2) from=2.2u to=2.8u
meas tran i_l1s avg i(vs) from=2.2u to=2.8u
meas tran i_l1q avg i(vq) from=2.2u to=2.8u
meas tran i_l2r1 avg i(vr1) from=3.2u to=3.8u
meas tran i_l2r2 avg i(vr2) from=3.2u to=3.8u
meas tran i_l2s avg i(vs) from=3.2u to=3.8u
meas tran i_l2q avg i(vq) from=3.2u to=3.8u

echo "measuring the summing node"
meas tran i_s avg i(vs) from=4.2u to=4.8u
meas tran i_sfb avg i(vfb) from=4.2u to=4.8u
meas tran i_sq avg i(vq) from=4.2u to=4.8u

foreach m i_cs i_c2 i_l1r1 i_l1r2 i_l1s i_l1q i_l2r1 i_l2r2 i_l2s i_l2q i_s i_sfb i_sq
  if $m gt 1e29
    let failed = failed + 1
  end
end

* 1 nA on a 1 V/us ramp is 1 fF
let cs_ff = i_cs * 1e9
let c2_ff = i_c2 * 1e9
let c1_ff = (i_l1r1 + i_l1r2 + i_l1s + i_l1q) * 1e9
let c1dc_ff = (i_l2r1 + i_l2r2 + i_l2s + i_l2q) * 1e9
let dc_ff = c1dc_ff - c1_ff
let s_ff = -i_s * 1e9
let sfb_ff = i_sfb * 1e9
let sq_ff = i_sq * 1e9
let stray_ff = s_ff - sfb_ff - sq_ff
echo "cs_ff = $&cs_ff"
echo "c2_ff = $&c2_ff"
echo "c1_ff = $&c1_ff"
echo "c1dc_ff = $&c1dc_ff"
echo "dc_ff = $&dc_ff"
echo "s_ff = $&s_ff"
echo "sfb_ff = $&sfb_ff"
echo "stray_ff = $&stray_ff"
echo "failed_measures = $&failed"
.endc
.end
