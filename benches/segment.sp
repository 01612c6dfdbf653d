Moivo integrator segments: one unit segment of each range, headroom and gain, output and inputs at VREF

.include ip/moivo.sp

vdd vdd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 1k
vlo lo_s 0 0
vhi hi_s 0 {vdd}

* range references from the DAC, as in the filter
* One DAC runs at range A and one at range B, each from the host's PTAT reference, so the unit follows
* iref and carries the DAC's own ratio error at every corner.
ibias_a ibias_a 0 {iref}
ibias_b ibias_b 0 {iref}
rlo lo_s lo 1k
rhi hi_s hi 1k
xdac_a ibias_a icgm_a iinta_a iintb_a 0 0 0 0 lo lo lo hi lo lo lo lo
+ on_a0 on_a1 on_a2 on_a3 off_a0 off_a1 off_a2 off_a3 on_b0 on_b1 on_b2 on_b3 off_b0 off_b1 off_b2 off_b3
+ vdd 0 moivo_dac
xdac_b ibias_b icgm_b iinta_b iintb_b 0 0 0 0 hi lo lo hi lo lo lo lo
+ onb_a0 onb_a1 onb_a2 onb_a3 offb_a0 offb_a1 offb_a2 offb_a3 onb_b0 onb_b1 onb_b2 onb_b3 offb_b0 offb_b1 offb_b2 offb_b3
+ vdd 0 moivo_dac

* turnarounds and tail diodes, copied from moivo_core
xtna1 iinta_a iinta_a tna 0 sg13_lv_nmos w=0.3u l=40u ng=1
xtna2 tna iinta_a 0 0 sg13_lv_nmos w=0.3u l=40u ng=1
xcna1 pb_a iinta_a cna 0 sg13_lv_nmos w=0.3u l=40u ng=1
xcna2 cna iinta_a 0 0 sg13_lv_nmos w=0.3u l=40u ng=1
xdpa pb_a pb_a vdd vdd sg13_lv_pmos w=1u l=20u ng=1
xtnb1 iintb_b iintb_b tnb 0 sg13_lv_nmos w=2u l=40u ng=1
xtnb2 tnb iintb_b 0 0 sg13_lv_nmos w=2u l=40u ng=1
xcnb1 pb_b iintb_b cnb 0 sg13_lv_nmos w=2u l=40u ng=1
xcnb2 cnb iintb_b 0 0 sg13_lv_nmos w=2u l=40u ng=1
xdpb pb_b pb_b vdd vdd sg13_lv_pmos w=8u l=20u ng=4

* idle range references
* The DAC leg of the idle range is off, so its reference node only needs a path to ground.
rida iintb_a 0 1g
ridb iinta_b 0 1g

* input, ac 1 for gm, then 0 for the output conductance
vin in_s vref dc 0 ac 1
rin in_s inp 1k

* unit segments with the mirror of the first (1) and of the second (2) integrator
* Each output is held at VREF through a 0 V meter, which also carries the ac test voltage for the
* output conductance.
vo1a o1a vref dc 0 ac 0
vo2a o2a vref dc 0 ac 0
vo1b o1b vref dc 0 ac 0
vo2b o2b vref dc 0 ac 0
xseg1a inp vref o1a t1a pb_a vdd 0 moivo_ota_a weight=1 mirror_l=8u
xseg2a inp vref o2a t2a pb_a vdd 0 moivo_ota_a weight=1 mirror_l=20u
xseg1b inp vref o1b t1b pb_b vdd 0 moivo_ota_b weight=1 mirror_l=3u
xseg2b inp vref o2b t2b pb_b vdd 0 moivo_ota_b weight=1 mirror_l=14u

* Saturation is judged by the PSP model's own drain saturation voltage (vdss) at the operating point.
* The device parameters are read by instance name, which holds while the OTAs are simulated from
* their schematics.
.control
op

* headroom, per range
* The output-side pair device must stay saturated with 35 mV of offset and the 53 mV dip of its Vsd
* at f0/4 with 100 mVpp (fast_hot), and the tail with a 50 mV rise of the input common mode (slow_cold).
foreach rng a b
  let vsg = v(t1{$rng}) - v(vref)
  let vsd_pair = v(t1{$rng}) - v(o1{$rng})
  let vdss_pair = abs(@n.xseg1{$rng}.xm2.nsg13_lv_pmos[vdss])
  let pair_margin = vsd_pair - vdss_pair - 0.035 - 0.053
  let vsd_tail = v(vdd) - v(t1{$rng})
  let vdss_tail = abs(@n.xseg1{$rng}.xm5.nsg13_lv_pmos[vdss])
  let tail_margin = vsd_tail - vdss_tail - 0.05
  let tail_na = 1e9*abs(@n.xseg1{$rng}.xm5.nsg13_lv_pmos[ids])
  let vsg_mv = 1e3*vsg
  let vsd_pair_mv = 1e3*vsd_pair
  let vdss_pair_mv = 1e3*vdss_pair
  let pair_margin_mv = 1e3*pair_margin
  let vsd_tail_mv = 1e3*vsd_tail
  let vdss_tail_mv = 1e3*vdss_tail
  let tail_margin_mv = 1e3*tail_margin
  echo "seg_tail_{$rng}_na = $&tail_na"
  echo "seg_vsg_{$rng}_mv = $&vsg_mv"
  echo "seg_pair_vsd_{$rng}_mv = $&vsd_pair_mv"
  echo "seg_pair_vdss_{$rng}_mv = $&vdss_pair_mv"
  echo "seg_pair_margin_{$rng}_mv = $&pair_margin_mv"
  echo "seg_tail_vsd_{$rng}_mv = $&vsd_tail_mv"
  echo "seg_tail_vdss_{$rng}_mv = $&vdss_tail_mv"
  echo "seg_tail_margin_{$rng}_mv = $&tail_margin_mv"
end

* pair and mirror alone, gm of the output-side pair device over each output device's gds
foreach seg 1a 2a 1b 2b
  let gm_pair = @n.xseg{$seg}.xm2.nsg13_lv_pmos[gm]
  let pair_gain = gm_pair/@n.xseg{$seg}.xm2.nsg13_lv_pmos[gds]
  let mirror_gain = gm_pair/@n.xseg{$seg}.xm4.nsg13_lv_nmos[gds]
  echo "seg{$seg}_pair_gain = $&pair_gain"
  echo "seg{$seg}_mirror_gain = $&mirror_gain"
end

* unit gm, input driven
ac lin 1 10 10
foreach seg 1a 2a 1b 2b
  let gm_{$seg} = abs(real(i(vo{$seg})/(v(inp) - v(vref))))
end

* output conductance, each output driven
alter vin acmag = 0
alter vo1a acmag = 1
alter vo2a acmag = 1
alter vo1b acmag = 1
alter vo2b acmag = 1
ac lin 1 10 10
foreach seg 1a 2a 1b 2b
  let gout = abs(real(i(vo{$seg})))
  let gain = ac1.gm_{$seg}/gout
  let gm_ns = 1e9*ac1.gm_{$seg}
  echo "seg{$seg}_gm_ns = $&gm_ns"
  echo "seg{$seg}_gain = $&gain"
end
.endc

.end
