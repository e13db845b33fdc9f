* Amplifier noise in the integrator's P1 configurations
* .noise runs on the schematic OTA, because the extracted core is flat. The
* bench is the P1 loop of each phase: C2 and CM from the output to the summing
* node, C4 on to the amplifier input, and the summing node's load csum.
.include spice/ota.spice

.subckt ota_noise_config inp out s vdd csum=1p
xamp inp n out ibp 0 vdd 0 ota
ibias ibp 0 10u
c2 out s {c2}
cm out s {cm}
c4 s n 2p
csum s 0 {csum}
* comparator input and C3 on the output
cload out 0 2p
* DC levels only; their noise lies far below the band that one clock samples
rdcn n out 1e9
rdcs s out 1e9
.ends ota_noise_config

vdd vdd 0 {vdd}

* sensor at both range ends with its 10 pF shunt, the standard, and CONVERT's C1 pair
vlow inlow 0 dc {vdd*5/18} ac 1
xlow inlow outlow slow vdd ota_noise_config csum={0.25p + 10p + stray}
vhigh inhigh 0 dc {vdd*5/18} ac 1
xhigh inhigh outhigh shigh vdd ota_noise_config csum={8p + 10p + stray}
vstd instd 0 dc {vdd*5/18} ac 1
xstd instd outstd sstd vdd ota_noise_config csum={cs + stray}
vconv inconv 0 dc {vdd*5/18} ac 1
xconv inconv outconv sconv vdd ota_noise_config csum={c1pair + stray}

.control
* The spectrum of the output against the summing node is the charge on C2
* divided by C2. Each is written with its frequencies for the model.
noise v(outlow, slow) vlow dec 20 1k 1g
setplot noise1
wrdata noise_sample_low.txt onoise_spectrum
noise v(outhigh, shigh) vhigh dec 20 1k 1g
setplot noise3
wrdata noise_sample_high.txt onoise_spectrum
noise v(outstd, sstd) vstd dec 20 1k 1g
setplot noise5
wrdata noise_standard.txt onoise_spectrum
noise v(outconv, sconv) vconv dec 20 1k 1g
setplot noise7
wrdata noise_convert.txt onoise_spectrum
setplot noise8
let total_uv = onoise_total * 1e6
echo "onoise_convert_total_uv = $&total_uv"
.endc
.end
