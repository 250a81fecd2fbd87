pfd block bench
.param wire=1
.param per=500p
.param edge=25p
.include ../../spice/pfd.spice

* power the clock drivers apart from the pfd
vclk vddclk 0 {vdd}

* drive each clock through 4x followers, as the line taps do
.subckt drive in_p in_n out_p out_n vddclk vss
xqp1 vddclk in_p out_p vss npn13G2 Nx=1
xqp2 vddclk in_p out_p vss npn13G2 Nx=1
xqp3 vddclk in_p out_p vss npn13G2 Nx=1
xqp4 vddclk in_p out_p vss npn13G2 Nx=1
xqn1 vddclk in_n out_n vss npn13G2 Nx=1
xqn2 vddclk in_n out_n vss npn13G2 Nx=1
xqn3 vddclk in_n out_n vss npn13G2 Nx=1
xqn4 vddclk in_n out_n vss npn13G2 Nx=1
ip out_p vss 500u
in out_n vss 500u
cp out_p vss 10f
cn out_n vss 10f
.ends

* make a differential L0 clock behind 50 ohm
.subckt source out_p out_n vddclk vss delay=0
vp sp vss pulse({vdd-0.3} {vdd} {200p+delay} {edge} {edge} {per/2-edge} {per})
vn sn vss pulse({vdd} {vdd-0.3} {200p+delay} {edge} {edge} {per/2-edge} {per})
rp sp in_p 50
rn sn in_n 50
xd in_p in_n out_p out_n vddclk vss drive
.ends

* build one pfd with its pump loads for each case
.subckt case en vdd25 vddclk vss delay=0
xref ref_p ref_n vddclk vss source delay=0
xfb fb_p fb_n vddclk vss source delay={delay}
iib vdd25 ibias 100u
xpfd ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n en ibias vdd25 vss pfd
cup_p up_p vss 20f
cup_n up_n vss 20f
cdn_p dn_p vss 20f
cdn_n dn_n vss 20f
.ends

* release the enable after 1 ns, and hold it low for the last case
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
ven0 en0 0 0
vsup_a vdd_a 0 {vdd}
vsup_b vdd_b 0 {vdd}
vsup_c vdd_c 0 {vdd}
vsup_d vdd_d 0 {vdd}
xearly en vdd_a vddclk 0 case delay=-30p
xzero en vdd_b vddclk 0 case delay=0
xlate en vdd_c vddclk 0 case delay=30p
xoff en0 vdd_d vddclk 0 case delay=0

* start the tail mirrors on, since from zero the operating point does not converge. At 0.85 V the
* npn self-heating nodes turn NaN at ff, 125 C and 2.375 V; 0.7 V converges at every corner.
.nodeset v(xearly.ibias)=0.7 v(xzero.ibias)=0.7 v(xlate.ibias)=0.7 v(xoff.ibias)=0.7

.tran 0.1p 9n 0 2p
.option method=trap

.control
run
echo "pfd bench: measuring four settled cycles from 6 ns"

* average four settled cycles of each offset case
let width = vector(6)
let overlap = vector(3)
let n = 0
foreach c xearly xzero xlate
  let dup = v({$c}.up_p) - v({$c}.up_n)
  let ddn = v({$c}.dn_p) - v({$c}.dn_n)
  let su = 0
  let sd = 0
  let so = 0
  foreach k 1 2 3 4
    meas tran ur when dup=0 rise=$k td=6n > /dev/null
    meas tran uf when dup=0 fall=$k td=6n > /dev/null
    meas tran dr when ddn=0 rise=$k td=6n > /dev/null
    meas tran df when ddn=0 fall=$k td=6n > /dev/null
    let su = su + uf - ur
    let sd = sd + df - dr
    let so = so + (uf + df - abs(uf - df)) / 2 - (ur + dr + abs(ur - dr)) / 2
  end
  let width[2 * n] = su / 4 * 1e12
  let width[2 * n + 1] = sd / 4 * 1e12
  let overlap[n] = so / 4 * 1e12
  let n = n + 1
end

* print the widths and the gain
let v0 = width[0]
let v1 = width[1]
let v2 = width[2]
let v3 = width[3]
let v4 = width[4]
let v5 = width[5]
echo "up_early_ps = $&v0"
echo "dn_early_ps = $&v1"
echo "up_zero_ps = $&v2"
echo "dn_zero_ps = $&v3"
echo "up_late_ps = $&v4"
echo "dn_late_ps = $&v5"
let reset = overlap[1]
echo "reset_ps = $&reset"
let gain = ((v4 - v5) - (v0 - v1)) / 60
echo "gain = $&gain"
let offset = v2 - v3
echo "offset_ps = $&offset"

* check that the disabled pfd never asserts UP or DN
let dupoff = v(xoff.up_p) - v(xoff.up_n)
let ddnoff = v(xoff.dn_p) - v(xoff.dn_n)
meas tran upoff max dupoff from=2n to=9n > /dev/null
meas tran dnoff max ddnoff from=2n to=9n > /dev/null
let upoff_mv = upoff * 1000
let dnoff_mv = dnoff * 1000
echo "up_off_max_mv = $&upoff_mv"
echo "dn_off_max_mv = $&dnoff_mv"

* time the retimed enable against the ref fall at 1.47 ns
let ren = v(xzero.xpfd.en) - v(xzero.xpfd.dis)
let rref = v(xzero.ref_p) - v(xzero.ref_n)
meas tran tflip when ren=0 rise=1 > /dev/null
meas tran tfall when rref=0 fall=3 > /dev/null
let release = (tflip - tfall) * 1e12
echo "release_ps = $&release"

* measure the supply current of the in-phase case
meas tran isup avg i(vsup_b) from=6n to=8n > /dev/null
let idd = -isup * 1000
echo "idd_ma = $&idd"
.endc
.end
