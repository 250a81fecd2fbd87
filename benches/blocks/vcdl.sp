vcdl bench, 2 GHz (1.6 GHz for bands 4 to 7) through 50 ohm, every band across the acquisition window
* the line's schematic level as vcdl_schematic (make netlists), because signoff/murline.toml
* gives vcdl itself as the drawn line's extraction
.include ../../build/levels/vcdl_schematic.spice
.param wire=1
.param vlo={vdd-0.3}

* converter input copy, 4 npn followers a side at 0.15 mA
.subckt conv_load in_p in_n vdd25 vss
XQp1 vdd25 in_p e_p vss npn13G2 Nx=1
XQp2 vdd25 in_p e_p vss npn13G2 Nx=1
XQp3 vdd25 in_p e_p vss npn13G2 Nx=1
XQp4 vdd25 in_p e_p vss npn13G2 Nx=1
XQn1 vdd25 in_n e_n vss npn13G2 Nx=1
XQn2 vdd25 in_n e_n vss npn13G2 Nx=1
XQn3 vdd25 in_n e_n vss npn13G2 Nx=1
XQn4 vdd25 in_n e_n vss npn13G2 Nx=1
Ip e_p vss 0.15m
In e_n vss 0.15m
Cp e_p vss 5f
Cn e_n vss 5f
.ends

* supplies, bias and control
Vdd vdd25 0 {vdd}
* ibias is VBG/R(rppd) in the bias block, so it follows the rppd corner: 100 uA at typical
Vbg vbg 0 1.2
Xsense vbg sense 0 rppd w=1e-6 l=44.8e-6 m=1 b=0
Vsense sense 0 0
Fib vdd25 ibias Vsense 1
Vicp icp_ref 0 1.5
.param vset=1.3 bit0=0 bit1=0 bit2=0 per=500p
Vctl vctrl 0 {vset}

* band bits as 0 or 1, scaled to the rail
Vs0 s0 0 {bit0}
Vs1 s1 0 {bit1}
Vs2 s2 0 {bit2}
Eb0 band_h0 0 s0 0 {vdd}
Eb1 band_h1 0 s1 0 {vdd}
Eb2 band_h2 0 s2 0 {vdd}

* 2 GHz at L0 levels, 25 ps edges, through 50 ohm
Vclkp clkp 0 pulse(-0.3 0 0 25p 25p {per/2-25p} {per})
Vclkn clkn 0 pulse(0 -0.3 0 25p 25p {per/2-25p} {per})
Esp sp vdd25 clkp 0 1
Esn sn vdd25 clkn 0 1
Rsp sp in_p 50
Rsn sn in_n 50

Xdut in_p in_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n
+ ph7_p ph7_n ph8_p ph8_n tap0_p tap0_n tap8_p tap8_n vctrl band_h0 band_h1 band_h2 icp_ref ibias
+ vdd25 0 vcdl_schematic

* converter copies on every phase, on their own supply
Vconv vconv 0 {vdd}
Xc0 ph0_p ph0_n vconv 0 conv_load
Xc1 ph1_p ph1_n vconv 0 conv_load
Xc2 ph2_p ph2_n vconv 0 conv_load
Xc3 ph3_p ph3_n vconv 0 conv_load
Xc4 ph4_p ph4_n vconv 0 conv_load
Xc5 ph5_p ph5_n vconv 0 conv_load
Xc6 ph6_p ph6_n vconv 0 conv_load
Xc7 ph7_p ph7_n vconv 0 conv_load
Xc8 ph8_p ph8_n vconv 0 conv_load

* pfd input copies on tap0 and tap8
Xpr0p tap0_p 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr0n tap0_n 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr8p tap8_p 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr8n tap8_n 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1

* start the bias lines near their operating point, because from zero bias the npn self-heating
* nodes go to NaN and no stepping method recovers
* a 1 Gohm shunt on every node keeps the ss_hot operating points from the same NaN, which the
* previous solution as a start does not avoid; it draws at most 2.6 nA a node
.option rshunt=1e9
.nodeset v(ibias)=1.0 v(xdut.vnt)=1.05 v(xdut.vpb)=0.75 v(xdut.xvi.g)=1.22 v(xdut.xvi.x)={vset} v(xdut.xrep.cb)=1.6

.control
set noaskquit

setplot const

let levels = vector(3)
let levels[0] = 1.05
let levels[1] = 1.30
let levels[2] = 1.55
let dly = vector(24)
let bands = vector(8)
let nb = 0
while nb < 8
  let b = bands[nb]
  let bit0 = b % 2
  let bit1 = floor(b / 2) % 2
  let bit2 = floor(b / 4)

  * slow bands run at 1.6 GHz, where they are used, so that every stage settles
  let per = 500e-12
  if b >= 4
    let per = 625e-12
  end
  let tstop = 9 * per
  let j = 0
  while j < 3
    let vc = levels[j]
    let tag = floor(vc * 100 + 0.5)
    * start each point afresh from a node set at its own vctrl, because from the previous
    * solution the npn thermal nodes turn NaN at ss_hot
    alterparam vset = $&vc
    alterparam bit0 = $&bit0
    alterparam bit1 = $&bit1
    alterparam bit2 = $&bit2
    alterparam per = $&per
    reset
    if b = 0
      op
      let it = @n.xdut.xs4.xm3.nsg13_hv_nmos[ids] * 1e3
      let ic = -i(vicp) * 1e6
      echo "tail_v{$&tag}_ma = $&it"
      echo "icp_ref_v{$&tag}_ua = $&ic"
    end
    tran 5p $&tstop 0 10p

    * rising zero crossings of tap0, ph2, ph4, ph6 and tap8
    let t = time
    let s0 = v(tap0_p) - v(tap0_n)
    let s1 = v(ph2_p) - v(ph2_n)
    let s2 = v(ph4_p) - v(ph4_n)
    let s3 = v(ph6_p) - v(ph6_n)
    let s4 = v(tap8_p) - v(tap8_n)
    let n = length(t)
    let e0 = vector(24)
    let e1 = vector(24)
    let e2 = vector(24)
    let e3 = vector(24)
    let e4 = vector(24)
    let k0 = 0
    let k1 = 0
    let k2 = 0
    let k3 = 0
    let k4 = 0
    let i = 1
    while i < n
      let dt = t[i] - t[i-1]
      if s0[i-1] < 0 & s0[i] >= 0 & k0 < 24
        let e0[k0] = t[i-1] - s0[i-1] * dt / (s0[i] - s0[i-1])
        let k0 = k0 + 1
      end
      if s1[i-1] < 0 & s1[i] >= 0 & k1 < 24
        let e1[k1] = t[i-1] - s1[i-1] * dt / (s1[i] - s1[i-1])
        let k1 = k1 + 1
      end
      if s2[i-1] < 0 & s2[i] >= 0 & k2 < 24
        let e2[k2] = t[i-1] - s2[i-1] * dt / (s2[i] - s2[i-1])
        let k2 = k2 + 1
      end
      if s3[i-1] < 0 & s3[i] >= 0 & k3 < 24
        let e3[k3] = t[i-1] - s3[i-1] * dt / (s3[i] - s3[i-1])
        let k3 = k3 + 1
      end
      if s4[i-1] < 0 & s4[i] >= 0 & k4 < 24
        let e4[k4] = t[i-1] - s4[i-1] * dt / (s4[i] - s4[i-1])
        let k4 = k4 + 1
      end
      let i = i + 1
    end

    * follow each settled tap0 edge two stages at a time, since two stages never take a period
    let sum = 0
    let m = 0
    let k = 4
    while k <= 6
      let tx = e0[k]
      let q = 0
      while q < k1 & e1[q] <= tx
        let q = q + 1
      end
      let tx = e1[q]
      let q = 0
      while q < k2 & e2[q] <= tx
        let q = q + 1
      end
      let tx = e2[q]
      let q = 0
      while q < k3 & e3[q] <= tx
        let q = q + 1
      end
      let tx = e3[q]
      let q = 0
      while q < k4 & e4[q] <= tx
        let q = q + 1
      end
      if q < k4 & k < k0
        let sum = sum + e4[q] - e0[k]
        let m = m + 1
      end
      let k = k + 1
    end
    * a slow band at a slow corner can stop passing edges at the window's bottom; say so and
    * give that point no delay
    if m < 3
      let dly[b * 3 + j] = -1
      echo "lost_b{$&b}_v{$&tag} = 1"
    else
      let d = sum / m * 1e12
      let dly[b * 3 + j] = d
      echo "delay_b{$&b}_v{$&tag}_ps = $&d"
    end
    if b = 0
      let iv = mean(-i(vdd)) * 1e3
      echo "i_vdd25_v{$&tag}_ma = $&iv"
    end
    let j = j + 1
  end
  if dly[b * 3] > 0 & dly[b * 3 + 2] > 0
    let kg = (dly[b * 3 + 2] - dly[b * 3]) / 0.5
    echo "k_b{$&b}_ps_per_v = $&kg"
  end
  let nb = nb + 1
end
.endc
.end
