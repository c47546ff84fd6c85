* ============================================================================
* unit.sp
* One transconductor on a ladder node, G and DC gain
* ============================================================================
.param rsh=1e12

* supplies and bias, 10 uA through a real source
vdd   vdd   0     {vdd}
vdut  vdd   vdut  0
ven   en    0     {vdd}
vosc  osc   0     0
iib   ibias 0     10u
rib   ibias 0     10meg
xb    ibias en osc vbn vbn_m vcn vcp vcm vdd 0 bias

* 2 kohm differential source at vcm
vid   id    0     dc 0 ac 1
eip   sp    vcm   id 0 0.5
ein   sn    vcm   id 0 -0.5
rsp   sp    inp   1k
rsn   sn    inn   1k

* unit under test
xdut  inp inn outp outn fb vbn vcn vcp vdut 0 gm

* its node, X2 (2.95 pF) at code 14
xcm   outp outn vcm fb vbn vdd 0 cmfb
xa    outp outn b4 b3 b2 b1 b0 0 cap_array cu=59f cf=1.77p cg=0.708p
vb4   b4    0     0
vb3   b3    0     {vdd}
vb2   b2    0     {vdd}
vb1   b1    0     {vdd}
vb0   b0    0     0

* two unit inputs as load, driving opposite ways into their own node
xl1   outp outn np nn fb2 vbn vcn vcp vdd 0 gm
xl2   outn outp np nn fb2 vbn vcn vcp vdd 0 gm
xcm2  np nn vcm fb2 vbn vdd 0 cmfb
cnp   np    0     2p
cnn   nn    0     2p

* differential short for G, open for the gain run
vsh   outp  shm   0
rsh   shm   outn  {rsh}

.control
set num_threads=1
op
let idd = i(vdut)*1e6
set iddv = "$&idd"
let cm = (v(outp)+v(outn))/2
echo output common mode $&cm V
ac lin 1 1 1
let gdb = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
let gain = real(gdb)
set gainv = "$&gain"
alterparam rsh=1
reset
ac lin 1 1 1
let gus = real(i(vsh)/(v(inp)-v(inn)))*1e6
let g = gus
echo g_us = $&g
echo gain_db = $gainv
echo idd_ua = $iddv
.endc
.end
