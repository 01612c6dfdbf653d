Moivo integrator segment OTAs: gm over tail current of one unit segment, output held at VREF

.include ip/moivo.sp

vdd vdd 0 {vdd}
vref vref 0 {vref}
vin inp 0 dc {vref} ac 1

* range references as in the core: one tail unit at one unit of current in each range, sunk by
* ideal sources at the tt units times the PTAT reference
* Every selected segment runs at this density at every code, so one unit stands for all of them.
ibias_a pb_a 0 {5.1e-9*iref/1e-7}
ibias_b pb_b 0 {51e-9*iref/1e-7}
xda pb_a pb_a vdd vdd sg13_lv_pmos w=1u l=20u ng=1
xdb pb_b pb_b vdd vdd sg13_lv_pmos w=8u l=20u ng=4

* output held at VREF through 0 V meters, so the meter current is gm times the input
vout_a out_a vref 0
vout_b out_b vref 0
* tail current read as the mirror return, through 0 V meters
vms_a ms_a 0 0
vms_b ms_b 0 0
xota_a inp vref out_a tail_a pb_a vdd ms_a moivo_ota_a weight=1
xota_b inp vref out_b tail_b pb_b vdd ms_b moivo_ota_b weight=1

.control
op
let tail_a = abs(i(vms_a))
let tail_b = abs(i(vms_b))
set tail_a = $&tail_a
set tail_b = $&tail_b
ac lin 1 10 10
let gmid_a = mag(i(vout_a))/$tail_a
let gmid_b = mag(i(vout_b))/$tail_b
echo "int_gm_id_a = $&gmid_a"
echo "int_gm_id_b = $&gmid_b"
.endc

.end
