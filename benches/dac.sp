ganilo dac: the DAC alone into the vtune load
* ==========================================================================
* dac.sp   DAC settling, monotonicity, current and output resistance
* ==========================================================================

* ---- DAC and load ----------------------------------------------------------
vdd    vdd   0     {vdd}
xdac   d7 d6 d5 d4 d3 d2 d1 d0 vout vdd 0 dac8
* osc_core's vtune is 56..155 fF over codes and corners, the wire 5 fF
cload  vout  0     150f
* zero except as the input of the transfer-function runs
itest  0     vout  dc 0

* ---- code pins -------------------------------------------------------------
* The pin levels follow the slot list in the control block, edge for edge.
vd7    s7    0     dc 0
+ pwl(0n 0 306n 0 306.02n {vdd} 320n {vdd} 320.02n 0 348n 0
+ 348.02n {vdd} 362n {vdd} 362.02n 0 376n 0 376.02n {vdd} 818n {vdd}
+ 818.02n 0)
rd7    s7    d7    50

vd6    s6    0     dc 0
+ pwl(0n 0 118n 0 118.02n {vdd} 132n {vdd} 132.02n 0 160n 0
+ 160.02n {vdd} 174n {vdd} 174.02n 0 188n 0 188.02n {vdd} 306n {vdd}
+ 306.02n 0 320n 0 320.02n {vdd} 348n {vdd} 348.02n 0 362n 0
+ 362.02n {vdd} 376n {vdd} 376.02n 0 494n 0 494.02n {vdd} 508n {vdd}
+ 508.02n 0 536n 0 536.02n {vdd} 550n {vdd} 550.02n 0 564n 0
+ 564.02n {vdd} 818n {vdd} 818.02n 0)
rd6    s6    d6    50

vd5    s5    0     dc 0
+ pwl(0n 0 24n 0 24.02n {vdd} 38n {vdd} 38.02n 0 66n 0
+ 66.02n {vdd} 80n {vdd} 80.02n 0 94n 0 94.02n {vdd} 118n {vdd}
+ 118.02n 0 132n 0 132.02n {vdd} 160n {vdd} 160.02n 0 174n 0
+ 174.02n {vdd} 188n {vdd} 188.02n 0 212n 0 212.02n {vdd} 226n {vdd}
+ 226.02n 0 254n 0 254.02n {vdd} 268n {vdd} 268.02n 0 282n 0
+ 282.02n {vdd} 306n {vdd} 306.02n 0 320n 0 320.02n {vdd} 348n {vdd}
+ 348.02n 0 362n 0 362.02n {vdd} 376n {vdd} 376.02n 0 400n 0
+ 400.02n {vdd} 414n {vdd} 414.02n 0 442n 0 442.02n {vdd} 456n {vdd}
+ 456.02n 0 470n 0 470.02n {vdd} 494n {vdd} 494.02n 0 508n 0
+ 508.02n {vdd} 536n {vdd} 536.02n 0 550n 0 550.02n {vdd} 564n {vdd}
+ 564.02n 0 588n 0 588.02n {vdd} 602n {vdd} 602.02n 0 630n 0
+ 630.02n {vdd} 644n {vdd} 644.02n 0 658n 0 658.02n {vdd} 818n {vdd}
+ 818.02n 0)
rd5    s5    d5    50

vd4    s4    0     dc {vdd}
+ pwl(0n {vdd} 24n {vdd} 24.02n 0 38n 0 38.02n {vdd} 66n {vdd}
+ 66.02n 0 80n 0 80.02n {vdd} 118n {vdd} 118.02n 0 132n 0
+ 132.02n {vdd} 160n {vdd} 160.02n 0 174n 0 174.02n {vdd} 212n {vdd}
+ 212.02n 0 226n 0 226.02n {vdd} 254n {vdd} 254.02n 0 268n 0
+ 268.02n {vdd} 306n {vdd} 306.02n 0 320n 0 320.02n {vdd} 348n {vdd}
+ 348.02n 0 362n 0 362.02n {vdd} 400n {vdd} 400.02n 0 414n 0
+ 414.02n {vdd} 442n {vdd} 442.02n 0 456n 0 456.02n {vdd} 494n {vdd}
+ 494.02n 0 508n 0 508.02n {vdd} 536n {vdd} 536.02n 0 550n 0
+ 550.02n {vdd} 588n {vdd} 588.02n 0 602n 0 602.02n {vdd} 630n {vdd}
+ 630.02n 0 644n 0 644.02n {vdd} 658n {vdd} 658.02n 0 682n 0
+ 682.02n {vdd} 696n {vdd} 696.02n 0 724n 0 724.02n {vdd} 738n {vdd}
+ 738.02n 0 752n 0 752.02n {vdd} 818n {vdd} 818.02n 0)
rd4    s4    d4    50

vd3    s3    0     dc {vdd}
+ pwl(0n {vdd} 24n {vdd} 24.02n 0 38n 0 38.02n {vdd} 66n {vdd}
+ 66.02n 0 80n 0 80.02n {vdd} 118n {vdd} 118.02n 0 132n 0
+ 132.02n {vdd} 160n {vdd} 160.02n 0 174n 0 174.02n {vdd} 212n {vdd}
+ 212.02n 0 226n 0 226.02n {vdd} 254n {vdd} 254.02n 0 268n 0
+ 268.02n {vdd} 306n {vdd} 306.02n 0 320n 0 320.02n {vdd} 348n {vdd}
+ 348.02n 0 362n 0 362.02n {vdd} 400n {vdd} 400.02n 0 414n 0
+ 414.02n {vdd} 442n {vdd} 442.02n 0 456n 0 456.02n {vdd} 494n {vdd}
+ 494.02n 0 508n 0 508.02n {vdd} 536n {vdd} 536.02n 0 550n 0
+ 550.02n {vdd} 588n {vdd} 588.02n 0 602n 0 602.02n {vdd} 630n {vdd}
+ 630.02n 0 644n 0 644.02n {vdd} 682n {vdd} 682.02n 0 696n 0
+ 696.02n {vdd} 724n {vdd} 724.02n 0 738n 0 738.02n {vdd} 818n {vdd}
+ 818.02n 0)
rd3    s3    d3    50

vd2    s2    0     dc {vdd}
+ pwl(0n {vdd} 24n {vdd} 24.02n 0 38n 0 38.02n {vdd} 66n {vdd}
+ 66.02n 0 80n 0 80.02n {vdd} 118n {vdd} 118.02n 0 132n 0
+ 132.02n {vdd} 160n {vdd} 160.02n 0 174n 0 174.02n {vdd} 212n {vdd}
+ 212.02n 0 226n 0 226.02n {vdd} 254n {vdd} 254.02n 0 268n 0
+ 268.02n {vdd} 306n {vdd} 306.02n 0 320n 0 320.02n {vdd} 348n {vdd}
+ 348.02n 0 362n 0 362.02n {vdd} 400n {vdd} 400.02n 0 414n 0
+ 414.02n {vdd} 442n {vdd} 442.02n 0 456n 0 456.02n {vdd} 494n {vdd}
+ 494.02n 0 508n 0 508.02n {vdd} 536n {vdd} 536.02n 0 550n 0
+ 550.02n {vdd} 588n {vdd} 588.02n 0 602n 0 602.02n {vdd} 630n {vdd}
+ 630.02n 0 644n 0 644.02n {vdd} 682n {vdd} 682.02n 0 696n 0
+ 696.02n {vdd} 724n {vdd} 724.02n 0 738n 0 738.02n {vdd} 818n {vdd}
+ 818.02n 0)
rd2    s2    d2    50

vd1    s1    0     dc {vdd}
+ pwl(0n {vdd} 24n {vdd} 24.02n 0 38n 0 38.02n {vdd} 66n {vdd}
+ 66.02n 0 80n 0 80.02n {vdd} 118n {vdd} 118.02n 0 132n 0
+ 132.02n {vdd} 160n {vdd} 160.02n 0 174n 0 174.02n {vdd} 212n {vdd}
+ 212.02n 0 226n 0 226.02n {vdd} 254n {vdd} 254.02n 0 268n 0
+ 268.02n {vdd} 306n {vdd} 306.02n 0 320n 0 320.02n {vdd} 348n {vdd}
+ 348.02n 0 362n 0 362.02n {vdd} 400n {vdd} 400.02n 0 414n 0
+ 414.02n {vdd} 442n {vdd} 442.02n 0 456n 0 456.02n {vdd} 494n {vdd}
+ 494.02n 0 508n 0 508.02n {vdd} 536n {vdd} 536.02n 0 550n 0
+ 550.02n {vdd} 588n {vdd} 588.02n 0 602n 0 602.02n {vdd} 630n {vdd}
+ 630.02n 0 644n 0 644.02n {vdd} 682n {vdd} 682.02n 0 696n 0
+ 696.02n {vdd} 724n {vdd} 724.02n 0 738n 0 738.02n {vdd} 818n {vdd}
+ 818.02n 0)
rd1    s1    d1    50

vd0    s0    0     dc {vdd}
+ pwl(0n {vdd} 24n {vdd} 24.02n 0 38n 0 38.02n {vdd} 52n {vdd}
+ 52.02n 0 66n 0 66.02n {vdd} 80n {vdd} 80.02n 0 94n 0
+ 94.02n {vdd} 118n {vdd} 118.02n 0 132n 0 132.02n {vdd} 146n {vdd}
+ 146.02n 0 160n 0 160.02n {vdd} 174n {vdd} 174.02n 0 188n 0
+ 188.02n {vdd} 212n {vdd} 212.02n 0 226n 0 226.02n {vdd} 240n {vdd}
+ 240.02n 0 254n 0 254.02n {vdd} 268n {vdd} 268.02n 0 282n 0
+ 282.02n {vdd} 306n {vdd} 306.02n 0 320n 0 320.02n {vdd} 334n {vdd}
+ 334.02n 0 348n 0 348.02n {vdd} 362n {vdd} 362.02n 0 376n 0
+ 376.02n {vdd} 400n {vdd} 400.02n 0 414n 0 414.02n {vdd} 428n {vdd}
+ 428.02n 0 442n 0 442.02n {vdd} 456n {vdd} 456.02n 0 470n 0
+ 470.02n {vdd} 494n {vdd} 494.02n 0 508n 0 508.02n {vdd} 522n {vdd}
+ 522.02n 0 536n 0 536.02n {vdd} 550n {vdd} 550.02n 0 564n 0
+ 564.02n {vdd} 588n {vdd} 588.02n 0 602n 0 602.02n {vdd} 616n {vdd}
+ 616.02n 0 630n 0 630.02n {vdd} 644n {vdd} 644.02n 0 658n 0
+ 658.02n {vdd} 682n {vdd} 682.02n 0 696n 0 696.02n {vdd} 710n {vdd}
+ 710.02n 0 724n 0 724.02n {vdd} 738n {vdd} 738.02n 0 776n 0
+ 776.02n {vdd} 790n {vdd} 790.02n 0 804n 0 804.02n {vdd} 818n {vdd}
+ 818.02n 0)
rd0    s0    d0    50

.options method=gear reltol=1e-4

.control
* ---- slot list -------------------------------------------------------------
* Slot lengths in ns. Kind 0 settles a jump and is not judged, 1 is a one-LSB
* step, 3 a three-LSB step across a segment boundary or the carry into d4,
* 9 the step 255 -> 0.
setplot const
compose codes values 31 32 31 30 33 30 63 64 63 62 65 62 95 96 95 94 97 94 127 128 127 126 129 126 159 160 159 158 161 158 191 192 191 190 193 190 223 224 223 222 225 222 239 240 239 238 241 238 254 255 254 255 0
compose slots values 24 14 14 14 14 14 24 14 14 14 14 14 24 14 14 14 14 14 24 14 14 14 14 14 24 14 14 14 14 14 24 14 14 14 14 14 24 14 14 14 14 14 24 14 14 14 14 14 24 14 14 14 40
compose kinds values 0 1 1 1 3 3 0 1 1 1 3 3 0 1 1 1 3 3 0 1 1 1 3 3 0 1 1 1 3 3 0 1 1 1 3 3 0 1 1 1 3 3 0 1 1 1 3 3 0 1 1 1 9
let nslot = length(codes)
* results and loop variables live in const, where every plot finds them
let vddv = 0
let code = 0
let vo = 0
let io = 0
let ro = 0
let k = 0
let t0 = 0
let t1 = 0
let cd = 0
let cp = 0
let kd = 0
let vf = 0
let te = 0
let ts = 0
let hl = 0
let tlsb = 0
let t3lsb = 0
let tfs = -1

* ---- settling transient ----------------------------------------------------
* tmax 100 ps: every settling time within 0.04 ns of a run at 10 ps
tran 10p 858n 0 100p
let tend = 858n
let tlast = time[length(time) - 1]
if tlast lt tend*0.999999
  echo "ERROR: settling transient stopped at $&tlast s"
  quit 1
end
let vddv = v(vdd)[0]
set tranplot = $curplot

* ---- every code ------------------------------------------------------------
* op for the level and the supply current, tf for the output resistance
setplot const
let vcode = vector(256)
let icode = vector(256)
let rcode = vector(256)
let code = 0
while code lt 256
  alter vd0 dc = vddv*(floor(code/1) - 2*floor(code/2))
  alter vd1 dc = vddv*(floor(code/2) - 2*floor(code/4))
  alter vd2 dc = vddv*(floor(code/4) - 2*floor(code/8))
  alter vd3 dc = vddv*(floor(code/8) - 2*floor(code/16))
  alter vd4 dc = vddv*(floor(code/16) - 2*floor(code/32))
  alter vd5 dc = vddv*(floor(code/32) - 2*floor(code/64))
  alter vd6 dc = vddv*(floor(code/64) - 2*floor(code/128))
  alter vd7 dc = vddv*(floor(code/128) - 2*floor(code/256))
  let ro = -1
  tf v(vout) itest
  let ro = output_impedance_at_v(vout)
  if ro le 0
    echo "ERROR: transfer function at code $&code failed"
    quit 1
  end
  destroy $curplot
  setplot const
  let vo = -1
  let io = -1
  op
  let vo = v(vout)
  let io = -i(vdd)
  if vo lt -0.1
    echo "ERROR: operating point at code $&code failed"
    quit 1
  end
  let vcode[code] = vo
  let icode[code] = io
  let rcode[code] = ro
  destroy $curplot
  setplot const
  let code = code + 1
end

* ---- monotonicity, current, output resistance ------------------------------
let nonmono = 0
let code = 1
while code lt 256
  if vcode[code] le vcode[code - 1]
    let nonmono = nonmono + 1
  end
  let code = code + 1
end
let lsb = vddv/768
let step_min = (vcode[1] - vcode[0])/lsb
let code = 2
while code lt 256
  if (vcode[code] - vcode[code - 1])/lsb lt step_min
    let step_min = (vcode[code] - vcode[code - 1])/lsb
  end
  let code = code + 1
end
let offset_lsb = vcode[0]/lsb
let top_ratio = vcode[255]/vddv
let iua = maximum(icode)*1e6
let rout_kohm = maximum(rcode)/1e3
let rmid_kohm = rcode[128]/1e3
echo "code 0 at $&offset_lsb LSB, smallest step $&step_min LSB, vout(255)/vdd $&top_ratio (ideal 0.33203)"

* ---- settling of every step ------------------------------------------------
* Each step's final level is its code's operating point. A slot whose end is
* not within half an LSB of it stops the deck: that step settles later than
* its slot, or the pins and the slot list disagree.
let hl = vddv/1536
setplot $tranplot
while k lt nslot
  let t1 = t0 + slots[k]*1e-9
  let cd = codes[k]
  let kd = kinds[k]
  let vf = vcode[cd]
  let err = abs(v(vout) - vf)
  let te = t1 - 20e-12
  let err_end = -1
  meas tran err_end find err at=$&te
  if err_end lt 0
    echo "ERROR: level at the end of slot $&k not read"
    quit 1
  end
  if err_end gt hl
    echo "ERROR: code $&cd is not within half an LSB at the end of slot $&k"
    quit 1
  end
  if kd gt 0
    let t_exit = -1
    meas tran t_exit when err=$&hl cross=last from=$&t0 to=$&t1
    if t_exit lt 0
      echo "ERROR: settling of the step into slot $&k not found"
      quit 1
    end
    let ts = (t_exit - t0)*1e9
    let cp = codes[k - 1]
    echo "step from $&cp to $&cd settles in $&ts ns"
    if kd eq 1
      if ts gt tlsb
        let tlsb = ts
      end
    end
    if kd eq 3
      if ts gt t3lsb
        let t3lsb = ts
      end
    end
    if kd eq 9
      let tfs = ts
    end
  end
  let t0 = t1
  let k = k + 1
end
if tfs lt 0
  echo "ERROR: the step 255 -> 0 is missing from the slot list"
  quit 1
end

echo "t_lsb_ns = $&tlsb"
echo "t_3lsb_ns = $&t3lsb"
echo "t_fs_ns = $&tfs"
echo "nonmono = $&nonmono"
echo "i_ua = $&iua"
echo "rout_max_kohm = $&rout_kohm"
echo "rout_mid_kohm = $&rmid_kohm"
.endc
.end
