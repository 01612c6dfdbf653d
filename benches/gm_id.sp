Moivo integrator OTAs: gm over tail current at the middle codes, output held at VREF

.include ip/moivo.sp

vdd vdd 0 {vdd}
vref vref 0 {vref}
vin inp 0 dc {vref} ac 1

* tails from the kit diode at the middle-code currents, 4.75 units of 5.6 nA and 56 nA
ibias_a vdd nb_a {4.75*5.6e-9*iref/1e-7}
ibias_b vdd nb_b {4.75*56e-9*iref/1e-7}
xda nb_a nb_a 0 0 sg13_lv_nmos w=0.3u l=40u ng=2
xdb nb_b nb_b 0 0 sg13_lv_nmos w=1u l=20u ng=4

* output held at VREF through 0 V meters, so the meter current is gm times the input
vout_a out_a vref 0
vout_b out_b vref 0
* tail current read as the mirror supply, through 0 V meters
vms_a vdd ms_a 0
vms_b vdd ms_b 0
xota_a inp vref out_a nb_a 0 ms_a vdd 0 moivo_ota_a
xota_b inp vref out_b nb_b 0 ms_b vdd 0 moivo_ota_b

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
