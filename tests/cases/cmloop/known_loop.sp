* Three two-pole loops with an analytic loop gain, probed as in the cmloop bench
* This deck generates the cmloop_s{1,2,3}_{v,i}.dat files beside it: ngspice -b known_loop.sp
* T(s) = g1*Z1*g2*(Zout||Zin), with Z1 = R1||C1, Zout = Rout||Cout, Zin = Rin||Cin.

.subckt loop cf cs cout=1p
rin cf 0 20k         ; amplifier input load, finite so that a voltage ratio alone is wrong
cin cf 0 0.6p        ; amplifier input capacitance, part of the second pole
g1 n1 0 cf 0 1m      ; inverting first stage
r1 n1 0 100k         ; DC gain of the first stage with g1
c1 n1 0 15.9p        ; 100 kHz dominant pole with r1
g2 0 cs n1 0 0.15m   ; 40 dB DC loop gain with rout||rin
rout cs 0 10k        ; finite driving impedance, so that a current ratio alone is wrong
cout cs 0 {cout}     ; second pole, set per stage for the margin
.ends

* STAGE 1
x1 cf1 cs1 loop cout=1p      ; 14.9 MHz second pole, 60 deg
vt1 cf1 cs1 dc 0 ac 0        ; voltage injection, cf side positive
it1 0 cf1 dc 0 ac 0          ; current injection into cf

* STAGE 2
x2 cf2 cs2 loop cout=0.4p    ; 23.9 MHz second pole, widest margin
vt2 cf2 cs2 dc 0 ac 0        ; voltage injection, cf side positive
it2 0 cf2 dc 0 ac 0          ; current injection into cf

* STAGE 3
x3 cf3 cs3 loop cout=2.4p    ; 8.0 MHz second pole, narrowest margin
vt3 cf3 cs3 dc 0 ac 0        ; voltage injection, cf side positive
it3 0 cf3 dc 0 ac 0          ; current injection into cf

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach k 1 2 3
  alter vt$k acmag=1
  ac dec 40 1k 1g
  let vx = v(cf$k)
  let iv = i(vt$k)
  wrdata cmloop_s{$k}_v.dat vx iv
  alter vt$k acmag=0
  alter it$k acmag=1
  ac dec 40 1k 1g
  let vx = v(cf$k)
  let iv = i(vt$k)
  wrdata cmloop_s{$k}_i.dat vx iv
  alter it$k acmag=0
end
.endc
.end
