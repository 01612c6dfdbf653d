Moivo integrator segment OTAs: gm over tail current of one unit segment, output held at VREF

.include ip/moivo.sp

vdd vdd 0 {vdd}
vref vref 0 {vref}
vin inp 0 dc {vref} ac 1

* one unit into each segment diode, PTAT: 5.3 nA in range A, a quarter of 53 nA in range B (1:4 diode)
* Every selected segment runs at this density at every code, so one unit stands for all of them.
ibias_a vdd nb_a {5.3e-9*iref/1e-7}
ibias_b vdd nb_b {13.3e-9*iref/1e-7}
xda nb_a nb_a 0 0 sg13_lv_nmos w=0.3u l=40u ng=2
xdb nb_b nb_b 0 0 sg13_lv_nmos w=1u l=40u ng=1

* output held at VREF through 0 V meters, so the meter current is gm times the input
vout_a out_a vref 0
vout_b out_b vref 0
* tail current read as the mirror supply, through 0 V meters
vms_a vdd ms_a 0
vms_b vdd ms_b 0
xota_a inp vref out_a nb_a ms_a 0 moivo_ota_a weight=1
xota_b inp vref out_b nb_b ms_b 0 moivo_ota_b weight=1

.control
op
let tail_a = i(vms_a)
let tail_b = i(vms_b)
set tail_a = $&tail_a
set tail_b = $&tail_b
ac lin 1 10 10
let gmid_a = mag(i(vout_a))/$tail_a
let gmid_b = mag(i(vout_b))/$tail_b
echo "int_gm_id_a = $&gmid_a"
echo "int_gm_id_b = $&gmid_b"
.endc

.end
