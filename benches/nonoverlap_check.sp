* Non-overlap clock generator check
vdd vdd 0 {vdd}

* 1 MHz clock and power-down from logic through 100 ohm, 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
rclk clk_src clk 100
vpd pd_src 0 pwl(0 0 4.1u 0 4.102u {vdd})
rpd pd_src pd 100

xdut clk pd p1 p1e p2 p2e stb p1a vdd 0 nonoverlap

* fan-out of about 10 to 20 switch-driver gates plus wiring on each output
cl1 p1 0 100f
cl1e p1e 0 100f
cl2 p2 0 100f
cl2e p2e 0 100f
clstb stb 0 100f
* CM's switch alone on p1a
cl1a p1a 0 10f

.control
set num_threads=1
save v(vdd) v(p1) v(p1e) v(p2) v(p2e) v(stb) v(p1a) i(vdd)
tran 0.05n 6u 0 0.5n

let vh = v(vdd)[0] / 2
echo "measuring cycles 2 and 3"
let gap_min = 1
let lead_min = 1
foreach start 1.9u 2.9u
  meas tran gap_a trig v(p2) val=$&vh fall=1 td=$start targ v(p1e) val=$&vh rise=1 td=$start
  meas tran gap_b trig v(p1) val=$&vh fall=1 td=$start targ v(p2e) val=$&vh rise=1 td=$start
  meas tran lead_1r trig v(p1e) val=$&vh rise=1 td=$start targ v(p1) val=$&vh rise=1 td=$start
  meas tran lead_1f trig v(p1e) val=$&vh fall=1 td=$start targ v(p1) val=$&vh fall=1 td=$start
  meas tran lead_2r trig v(p2e) val=$&vh rise=1 td=$start targ v(p2) val=$&vh rise=1 td=$start
  meas tran lead_2f trig v(p2e) val=$&vh fall=1 td=$start targ v(p2) val=$&vh fall=1 td=$start
  let gap_min = min(gap_min, min(gap_a, gap_b))
  let lead_min = min(lead_min, min(min(lead_1r, lead_1f), min(lead_2r, lead_2f)))
end
let gap_min_ns = gap_min * 1e9
let early_lead_min_ns = lead_min * 1e9
echo "gap_min_ns = $&gap_min_ns"
echo "early_lead_min_ns = $&early_lead_min_ns"

* p1a must fall before the early P1 falls and rise after the early P2 has fallen,
* so that CM's switch moves only while s-vcm is open
echo "measuring the advanced P1"
let lead_a_min = 1
let lag_a_min = 1
foreach start 1.9u 2.9u
  meas tran p1a_lead trig v(p1a) val=$&vh fall=1 td=$start targ v(p1e) val=$&vh fall=1 td=$start
  meas tran p1a_lag trig v(p2e) val=$&vh fall=1 td=$start targ v(p1a) val=$&vh rise=1 td=$start
  let lead_a_min = min(lead_a_min, p1a_lead)
  let lag_a_min = min(lag_a_min, p1a_lag)
end
let p1a_lead_ns = lead_a_min * 1e9
let p1a_lag_ns = lag_a_min * 1e9
let p1a_margin_ns = min(p1a_lead_ns, p1a_lag_ns)
echo "p1a_lead_ns = $&p1a_lead_ns"
echo "p1a_lag_ns = $&p1a_lag_ns"
echo "p1a_margin_ns = $&p1a_margin_ns"

echo "measuring the strobe"
meas tran stb_rise trig v(p2) val=$&vh rise=1 td=2.6u targ v(stb) val=$&vh rise=1 td=2.6u
meas tran stb_fall trig v(p2) val=$&vh fall=1 td=2.6u targ v(stb) val=$&vh fall=1 td=2.6u
let stb_delay_ns = stb_rise * 1e9
let stb_fall_lag_ns = stb_fall * 1e9
echo "stb_delay_ns = $&stb_delay_ns"
echo "stb_fall_lag_ns = $&stb_fall_lag_ns"

echo "measuring supply"
meas tran idd_run avg i(vdd) from=2u to=4u
let power_uw = -idd_run * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"

echo "checking power-down"
meas tran idd_pd avg i(vdd) from=5u to=6u
let pd_idd_na = -idd_pd * 1e9
echo "pd_idd_na = $&pd_idd_na"
meas tran p1_pd max v(p1) from=4.6u to=6u
meas tran p1e_pd max v(p1e) from=4.6u to=6u
meas tran p2_pd max v(p2) from=4.6u to=6u
meas tran p2e_pd max v(p2e) from=4.6u to=6u
meas tran stb_pd max v(stb) from=4.6u to=6u
meas tran p1a_pd max v(p1a) from=4.6u to=6u
let pd_out_max = max(max(max(p1_pd, p1e_pd), max(p2_pd, p2e_pd)), max(stb_pd, p1a_pd))
let pd_output_max_mv = pd_out_max * 1e3
echo "pd_output_max_mv = $&pd_output_max_mv"
.endc
.end
