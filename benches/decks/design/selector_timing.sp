* cps_tt: clock phase selector (cps_sel) and clock mux (clk_mux) in a loop.
* Ideal CML quadrature I and Q at 4 GHz x (1 + foff) (Q lags I by 90 degrees), PRBS7 data
* at 8 Gb/s, clk_mux output -> ideal clk_buf stand-in -> cps_sel's rp/rn. Three runs of
* 100 ns: foff = +4 %, -4 %, and +4 % with cps_en = 0. Figures:
*   toggles_*, toggle_rate_mhz_* : cksel transitions over the run and their mean rate
*   min_pulse_ps_*               : narrowest high or low pulse of outp - outn (50 %), t > 2 ns
*   i_cps_ma_*, i_mux_ma_*       : mean supply current of each block
*   swaps_p4, improved_frac_p4   : swaps seen on ckrec (+4 %) and the fraction of them after
*                                  which the distance of ckrec's falling edge from the data's
*                                  eye centre got smaller (the selector's rule at work)
*   toggles_disabled, i_cps_off_ua : cps_en = 0 (row cps_frozen: must be 0 toggles)
.param foff=0.04 en=1

* supplies: one source a block, so each block's current is measured alone
Vc vddc 0 {vdd}
Vm vddm 0 {vdd}
Ven cps_en 0 {en*vdd}

* ideal CML clocks: each side vdd .. vdd-0.3 V
Vip ip 0 sin({vdd-0.15} 0.15 {4e9*(1+foff)} 0 0 0)
Vin in 0 sin({vdd-0.15} -0.15 {4e9*(1+foff)} 0 0 0)
Vqp qp 0 sin({vdd-0.15} 0.15 {4e9*(1+foff)} 0 0 -90)
Vqn qn 0 sin({vdd-0.15} -0.15 {4e9*(1+foff)} 0 0 -90)

* PRBS7 (x^7 + x^6 + 1, seed 1111111, started one bit in so the 127-bit period wraps
* without an edge), 125 ps bits, 30 ps edges, +-0.15 V a side (CML levels), repeated.
* Edges start at n x 125 ps and cross at n x 125 + 15 ps: eye centres at n x 125 + 77.5 ps.
Vdat dsrc 0 pwl(
+ 0p 0.15 750p 0.15 780p -0.15 1500p -0.15 1530p 0.15 1625p 0.15 1655p -0.15
+ 2250p -0.15 2280p 0.15 2500p 0.15 2530p -0.15 3000p -0.15 3030p 0.15 3125p 0.15
+ 3155p -0.15 3250p -0.15 3280p 0.15 3375p 0.15 3405p -0.15 3750p -0.15 3780p 0.15
+ 4250p 0.15 4280p -0.15 4500p -0.15 4530p 0.15 4625p 0.15 4655p -0.15 5000p -0.15
+ 5030p 0.15 5125p 0.15 5155p -0.15 5250p -0.15 5280p 0.15 5500p 0.15 5530p -0.15
+ 5750p -0.15 5780p 0.15 6125p 0.15 6155p -0.15 6250p -0.15 6280p 0.15 6375p 0.15
+ 6405p -0.15 6500p -0.15 6530p 0.15 6625p 0.15 6655p -0.15 6875p -0.15 6905p 0.15
+ 7500p 0.15 7530p -0.15 7625p -0.15 7655p 0.15 7750p 0.15 7780p -0.15 8250p -0.15
+ 8280p 0.15 8625p 0.15 8655p -0.15 9000p -0.15 9030p 0.15 9125p 0.15 9155p -0.15
+ 9375p -0.15 9405p 0.15 9500p 0.15 9530p -0.15 9750p -0.15 9780p 0.15 10000p 0.15
+ 10030p -0.15 10125p -0.15 10155p 0.15 10375p 0.15 10405p -0.15 10500p -0.15
+ 10530p 0.15 10625p 0.15 10655p -0.15 10750p -0.15 10780p 0.15 11000p 0.15
+ 11030p -0.15 11125p -0.15 11155p 0.15 11625p 0.15 11655p -0.15 11750p -0.15
+ 11780p 0.15 12000p 0.15 12030p -0.15 12375p -0.15 12405p 0.15 12625p 0.15
+ 12655p -0.15 12750p -0.15 12780p 0.15 12875p 0.15 12905p -0.15 13125p -0.15
+ 13155p 0.15 13250p 0.15 13280p -0.15 13375p -0.15 13405p 0.15 13750p 0.15
+ 13780p -0.15 13875p -0.15 13905p 0.15 14250p 0.15 14280p -0.15 14500p -0.15
+ 14530p 0.15 14750p 0.15 14780p -0.15 15000p -0.15 15030p 0.15 15125p 0.15
+ 15155p -0.15 15250p -0.15 15280p 0.15 15375p 0.15 15405p -0.15 15500p -0.15
+ 15530p 0.15 15625p 0.15 15655p -0.15 15750p -0.15 15780p 0.15 15875p 0.15
+ r=0)
Bdp datap 0 V = vdd - 0.15 + v(dsrc)
Bdn datan 0 V = vdd - 0.15 - v(dsrc)

* the blocks under test
Xsel datap datan ip in qp qn rp rn cps_en cksel vddc 0 cps_sel
Xmux ip in qp qn cksel outp outn vddm 0 clk_mux
* load of two clk_buf inputs (latches and detector; cps_sel and cml2cmos), 2 fF a side each
Clp outp 0 4f
Cln outn 0 4f
* ideal clk_buf stand-in: limiting, 0.3 V a side, ~10 ps delay (1 kohm x 10 fF)
Brp rpi 0 V = vdd - 0.15 + 0.15*tanh((v(outp) - v(outn))/0.1)
Brn rni 0 V = vdd - 0.15 - 0.15*tanh((v(outp) - v(outn))/0.1)
Rrp rpi rp 1k
Rrn rni rn 1k
Crp rp 0 10f
Crn rn 0 10f
* ckrec as one node for the edge measures
Bck ckd 0 V = v(outp) - v(outn)

.option reltol=1e-3 method=gear

.control
set wr_singlescale
set wr_vecnames
foreach case 1 2 3
  if $case = 1
    alterparam foff=0.04
    alterparam en=1
    set tag = p4
    set ff = 0.04
  end
  if $case = 2
    alterparam foff=-0.04
    alterparam en=1
    set tag = m4
    set ff = -0.04
  end
  if $case = 3
    alterparam foff=0.04
    alterparam en=0
    set tag = off
    set ff = 0.04
  end
  reset
  tran 0.5p 100n 0 2p
  let tcent = 77.5e-12
  let ui = 125e-12
  let vh = mean(v(vddc))/2
  meas tran icps avg i(vc) from=2n to=100n > /dev/null
  meas tran imux avg i(vm) from=2n to=100n > /dev/null
  * cksel toggles over the whole run
  let s = v(cksel) gt vh
  let n = length(s)
  let ntog = mean(abs(s[1,n-1] - s[0,n-2]))*(n-1)
  if $case = 3
    let iuoff = -icps*1e6
    echo "toggles_disabled = $&ntog"
    echo "i_cps_off_ua = $&iuoff"
  else
    let rate = ntog/100e-9/1e6
    let ic = -icps*1e3
    let im = -imux*1e3
    echo "toggles_$tag = $&ntog"
    echo "toggle_rate_mhz_$tag = $&rate"
    echo "i_cps_ma_$tag = $&ic"
    echo "i_mux_ma_$tag = $&im"
    * phase check (+4 % only): every ckrec falling edge after 2 ns; a swap shows as an
    * edge interval off the clock period by more than 30 ps; compare |phase error| of the
    * falling edges on either side of it
    if $case = 1
      let tv = time
      let sc = v(ckd) gt 0
      let nfl = mean((sc[0,n-2] - sc[1,n-1] gt 0.5) * (tv[1,n-1] gt 2e-9))*(n-1)
      let tck = 1/(4e9*(1 + $ff))
      let k = 1
      let nsw = 0
      let nimp = 0
      let aprev = 0
      let tprev = 0
      while k le nfl - 1
        meas tran tf when v(ckd)=0 fall=$&k from=2e-9 > /dev/null
        let x = tf - tcent
        let e = x - ui*floor(x/ui + 0.5)
        let ae = abs(e)
        if k gt 1
          if abs(tf - tprev - tck) gt 30e-12
            let nsw = nsw + 1
            if ae lt aprev
              let nimp = nimp + 1
            end
          end
        end
        let aprev = ae
        let tprev = tf
        let k = k + 1
      end
      let frac = nimp/nsw
      echo "swaps_p4 = $&nsw"
      echo "improved_frac_p4 = $&frac"
      wrdata cps_p4.dat v(dsrc) v(ip)-v(in) v(qp)-v(qn) v(rp)-v(rn) v(cksel) v(ckd)
    end
    * narrowest pulse of ckrec after 2 ns: bisection on a window width (0.5 ps grid)
    * that holds two crossings of outp - outn
    linearize v(ckd)
    let s2 = v(ckd) gt 0
    let t2 = time
    let n2 = length(s2)
    let c2 = abs(s2[1,n2-1] - s2[0,n2-2]) * (t2[1,n2-1] gt 2e-9)
    let cs = avg(c2)*(vector(n2-1) + 1)
    let dt = t2[1] - t2[0]
    let lo = 1
    let hi = 600
    while hi - lo gt 1
      let mid = floor((lo + hi)/2)
      let w = cs[$&mid,n2-2] - cs[0,n2-2-$&mid]
      if vecmax(w) gt 1.5
        let hi = mid
      else
        let lo = mid
      end
    end
    let mp = hi*dt*1e12
    echo "min_pulse_ps_$tag = $&mp"
  end
  destroy all
end
.endc
