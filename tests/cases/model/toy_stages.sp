ideal polyphase stages with the node and source names of the stage bench
.param vcm=0.6
* STAGE 1, POLE 3.5 MHz
vip11 sip1 0 dc {vcm} ac 0.5 0
vin11 sin1 0 dc {vcm} ac 0.5 180
vqp11 sqp1 0 dc {vcm}
vqn11 sqn1 0 dc {vcm}
rip1 sip1 ip1 500
rin1 sin1 in1 500
rqp1 sqp1 qp1 500
rqn1 sqn1 qn1 500
gi1 0 xi1 ip1 in1 1
ri1 xi1 0 1
ci1 xi1 0 4.547284e-08
gq1 0 xq1 qp1 qn1 1
rq1 xq1 0 1
cq1 xq1 0 4.547284e-08
boip1 oip1 0 v = {vcm} + 0.5*(v(xi1) + v(qp1,qn1) - v(xq1))
boin1 oin1 0 v = {vcm} - 0.5*(v(xi1) + v(qp1,qn1) - v(xq1))
boqp1 oqp1 0 v = {vcm} + 0.5*(v(xq1) - v(ip1,in1) + v(xi1))
boqn1 oqn1 0 v = {vcm} - 0.5*(v(xq1) - v(ip1,in1) + v(xi1))

* STAGE 2, POLE 7 MHz
vip12 sip2 0 dc {vcm} ac 0.5 0
vin12 sin2 0 dc {vcm} ac 0.5 180
vqp12 sqp2 0 dc {vcm}
vqn12 sqn2 0 dc {vcm}
rip2 sip2 ip2 500
rin2 sin2 in2 500
rqp2 sqp2 qp2 500
rqn2 sqn2 qn2 500
gi2 0 xi2 ip2 in2 1
ri2 xi2 0 1
ci2 xi2 0 2.273642e-08
gq2 0 xq2 qp2 qn2 1
rq2 xq2 0 1
cq2 xq2 0 2.273642e-08
boip2 oip2 0 v = {vcm} + 0.5*(v(xi2) + v(qp2,qn2) - v(xq2))
boin2 oin2 0 v = {vcm} - 0.5*(v(xi2) + v(qp2,qn2) - v(xq2))
boqp2 oqp2 0 v = {vcm} + 0.5*(v(xq2) - v(ip2,in2) + v(xi2))
boqn2 oqn2 0 v = {vcm} - 0.5*(v(xq2) - v(ip2,in2) + v(xi2))

* STAGE 3, POLE 13 MHz, Q CAPACITOR 2 % LARGER
vip13 sip3 0 dc {vcm} ac 0.5 0
vin13 sin3 0 dc {vcm} ac 0.5 180
vqp13 sqp3 0 dc {vcm}
vqn13 sqn3 0 dc {vcm}
rip3 sip3 ip3 500
rin3 sin3 in3 500
rqp3 sqp3 qp3 500
rqn3 sqn3 qn3 500
gi3 0 xi3 ip3 in3 1
ri3 xi3 0 1
ci3 xi3 0 1.224269e-08
gq3 0 xq3 qp3 qn3 1
rq3 xq3 0 1
cq3 xq3 0 1.248754e-08
boip3 oip3 0 v = {vcm} + 0.5*(v(xi3) + v(qp3,qn3) - v(xq3))
boin3 oin3 0 v = {vcm} - 0.5*(v(xi3) + v(qp3,qn3) - v(xq3))
boqp3 oqp3 0 v = {vcm} + 0.5*(v(xq3) - v(ip3,in3) + v(xi3))
boqn3 oqn3 0 v = {vcm} - 0.5*(v(xq3) - v(ip3,in3) + v(xi3))

.control
ac dec 100 100k 300meg
.endc
.end
