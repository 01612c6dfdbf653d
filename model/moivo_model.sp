* moivo_model: the filter from its Verilog-A blocks, on the pins of moivo
* The .model cards (moivo_dac_fit, moivo_int1a and the rest) and the node parameters c_bp, c_lp,
* c_x and r1 come from python3 -m measure model, which fits them to block runs at each corner.

.subckt moivo_model VIN VREF IBIAS RANGE F0 F1 F2 Q0 Q1 Q2 PD LP BP HP BS AP VDD VSS

* bias
ndac IBIAS ICGM t1a t2a t1b t2b tq tneg thp tap tbs RANGE F0 F1 F2 Q0 Q1 Q2 PD VDD VSS moivo_dac_fit
ncgm ICGM PD VDD VSS moivo_cgm_fit

* integrators, one OTA of each range on each node
nint1a X LP BP t1a VDD VSS moivo_int1a
nint1b X LP BP t1b VDD VSS moivo_int1b
nint2a BP VREF LP t2a VDD VSS moivo_int2a
nint2b BP VREF LP t2b VDD VSS moivo_int2b

* Q OTA, and the canceller on X as the simple OTA in positive feedback that it is
nq VREF BP X tq VDD VSS moivo_q
nneg X VREF X tneg VDD VSS moivo_neg

* C1 and C2 with the gates and wiring on their nodes, the X node, and R1
c1 BP VSS {c_bp}
c2 LP VSS {c_lp}
cx X VSS {c_x}
r1 VIN X {r1}

* pools and the BS follower, whose subtractor half has both inputs on VREF
nhp VREF LP X HP thp VDD VSS moivo_pool_hp
nap X VIN X AP tap VDD VSS moivo_pool_ap
nbs X VREF VREF BS tbs VDD VSS moivo_pool_bs

.ends moivo_model
