* Moivo bench fixture: host supplies, references, code pins and pin loads

.include ip/moivo.sp

vdd vdd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 1k
ibias ibias 0 {iref}

* code pins from the host register, through 1 kOhm
vrange range_s 0 {vdd*range}
rrange range_s range 1k
vf0 f0_s 0 {vdd*(fcode - 2*floor(fcode/2))}
rf0 f0_s f0 1k
vf1 f1_s 0 {vdd*(floor(fcode/2) - 2*floor(fcode/4))}
rf1 f1_s f1 1k
vf2 f2_s 0 {vdd*floor(fcode/4)}
rf2 f2_s f2 1k
vq0 q0_s 0 {vdd*(qcode - 2*floor(qcode/2))}
rq0 q0_s q0 1k
vq1 q1_s 0 {vdd*(floor(qcode/2) - 2*floor(qcode/4))}
rq1 q1_s q1 1k
vq2 q2_s 0 {vdd*floor(qcode/4)}
rq2 q2_s q2 1k
rpd pd_s pd 1k

xdut vin vref ibias range f0 f1 f2 q0 q1 q2 pd lp bp hp bs ap vdd 0 moivo

* pin loads
clp lp 0 2p
cbp bp 0 2p
chp hp 0 2p
cbs bs 0 2p
cap ap 0 2p

.nodeset v(lp)={vref} v(bp)={vref} v(hp)={vref} v(bs)={vref} v(ap)={vref}
