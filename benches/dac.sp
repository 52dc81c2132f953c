ganilo dac: the DAC alone into the vtune load (design review R7)
* t_lsb_ns: the slowest settling to 1/2 LSB (vdd/1536) over 1-LSB steps at
* the major carries (127/128, 15/16, 63/64, 191/192, both directions);
* t_fs_ns: 255 -> 0 to 1/2 LSB; nonmono: codes whose output is not above the
* previous code's (op at all 256 codes); i_ua: the largest supply current
* over those codes. Code sequence, 40 ns a code, all bits at once with 50 ps
* edges: 127 128 127 15 16 15 63 64 63 191 192 191 255 0.

Vdd vdd 0 {vdd}
Xdac d7 d6 d5 d4 d3 d2 d1 d0 vout vdd 0 dac8
* vtune load: osc_core reports 56..155 fF over codes and corners (block deck),
* plus the top's 5 fF wire load; 150 fF stands for the heaviest
Cload vout 0 150f

Vd7 d7 0 dc 0 pwl(0.000n 0 40.000n 0 40.050n {vdd} 80.000n {vdd} 80.050n 0 360.000n 0 360.050n {vdd} 520.000n {vdd} 520.050n 0)
Vd6 d6 0 dc {vdd} pwl(0.000n {vdd} 40.000n {vdd} 40.050n 0 80.000n 0 80.050n {vdd} 120.000n {vdd} 120.050n 0 280.000n 0 280.050n {vdd} 320.000n {vdd} 320.050n 0 400.000n 0 400.050n {vdd} 440.000n {vdd} 440.050n 0 480.000n 0 480.050n {vdd} 520.000n {vdd} 520.050n 0)
Vd5 d5 0 dc {vdd} pwl(0.000n {vdd} 40.000n {vdd} 40.050n 0 80.000n 0 80.050n {vdd} 120.000n {vdd} 120.050n 0 240.000n 0 240.050n {vdd} 280.000n {vdd} 280.050n 0 320.000n 0 320.050n {vdd} 400.000n {vdd} 400.050n 0 440.000n 0 440.050n {vdd} 520.000n {vdd} 520.050n 0)
Vd4 d4 0 dc {vdd} pwl(0.000n {vdd} 40.000n {vdd} 40.050n 0 80.000n 0 80.050n {vdd} 120.000n {vdd} 120.050n 0 160.000n 0 160.050n {vdd} 200.000n {vdd} 200.050n 0 240.000n 0 240.050n {vdd} 280.000n {vdd} 280.050n 0 320.000n 0 320.050n {vdd} 400.000n {vdd} 400.050n 0 440.000n 0 440.050n {vdd} 520.000n {vdd} 520.050n 0)
Vd3 d3 0 dc {vdd} pwl(0.000n {vdd} 40.000n {vdd} 40.050n 0 80.000n 0 80.050n {vdd} 160.000n {vdd} 160.050n 0 200.000n 0 200.050n {vdd} 280.000n {vdd} 280.050n 0 320.000n 0 320.050n {vdd} 400.000n {vdd} 400.050n 0 440.000n 0 440.050n {vdd} 520.000n {vdd} 520.050n 0)
Vd2 d2 0 dc {vdd} pwl(0.000n {vdd} 40.000n {vdd} 40.050n 0 80.000n 0 80.050n {vdd} 160.000n {vdd} 160.050n 0 200.000n 0 200.050n {vdd} 280.000n {vdd} 280.050n 0 320.000n 0 320.050n {vdd} 400.000n {vdd} 400.050n 0 440.000n 0 440.050n {vdd} 520.000n {vdd} 520.050n 0)
Vd1 d1 0 dc {vdd} pwl(0.000n {vdd} 40.000n {vdd} 40.050n 0 80.000n 0 80.050n {vdd} 160.000n {vdd} 160.050n 0 200.000n 0 200.050n {vdd} 280.000n {vdd} 280.050n 0 320.000n 0 320.050n {vdd} 400.000n {vdd} 400.050n 0 440.000n 0 440.050n {vdd} 520.000n {vdd} 520.050n 0)
Vd0 d0 0 dc {vdd} pwl(0.000n {vdd} 40.000n {vdd} 40.050n 0 80.000n 0 80.050n {vdd} 160.000n {vdd} 160.050n 0 200.000n 0 200.050n {vdd} 280.000n {vdd} 280.050n 0 320.000n 0 320.050n {vdd} 400.000n {vdd} 400.050n 0 440.000n 0 440.050n {vdd} 520.000n {vdd} 520.050n 0)

.options method=gear reltol=1e-4

.control
* results live in the const plot, created before any analysis
setplot const
let failed = 0
let tlsb = 0
let tfs = -1
let nm = 0
let vprev = -1
let imax = 0
let vtop = 0
let vddv = 0
* steps judged: index of the code in the sequence (its 40 ns slot)
let steps = vector(9)
let steps[0] = 1
let steps[1] = 2
let steps[2] = 4
let steps[3] = 5
let steps[4] = 7
let steps[5] = 8
let steps[6] = 10
let steps[7] = 11
let steps[8] = 13
tran 10p 560n
let const.vddv = v(vdd)[0]
let hl = const.vddv/1536
* each step: final value 0.5 ns before the next code; the last exit from the
* 1/2-LSB band about it is the settling time
let k = 0
while k lt 9
  let t0 = const.steps[k]*40n
  let t1 = t0 + 39.5n
  let vf = -99
  meas tran vf find v(vout) at=$&t1
  let err = abs(v(vout) - vf)
  let tx = -1
  meas tran tx when err=$&hl cross=last from=$&t0 to=$&t1
  if tx lt 0
    let const.failed = const.failed + 1
  else
    let ts = (tx - t0)*1e9
    let slot = const.steps[k]
    echo "step into slot $&slot: settles in $&ts ns"
    if k lt 8
      if ts gt const.tlsb
        let const.tlsb = ts
      end
    else
      let const.tfs = ts
    end
  end
  let k = k + 1
end
* monotonicity and supply current: op at every code, bits set through the
* sources' dc values
setplot const
let code = 0
while code lt 256
  alter vd0 dc = const.vddv*(floor(const.code/1) - 2*floor(const.code/2))
  alter vd1 dc = const.vddv*(floor(const.code/2) - 2*floor(const.code/4))
  alter vd2 dc = const.vddv*(floor(const.code/4) - 2*floor(const.code/8))
  alter vd3 dc = const.vddv*(floor(const.code/8) - 2*floor(const.code/16))
  alter vd4 dc = const.vddv*(floor(const.code/16) - 2*floor(const.code/32))
  alter vd5 dc = const.vddv*(floor(const.code/32) - 2*floor(const.code/64))
  alter vd6 dc = const.vddv*(floor(const.code/64) - 2*floor(const.code/128))
  alter vd7 dc = const.vddv*(floor(const.code/128) - 2*floor(const.code/256))
  op
  let vo = v(vout)
  let io = -i(vdd)
  if vo le const.vprev
    let const.nm = const.nm + 1
  end
  if io gt const.imax
    let const.imax = io
  end
  let const.vprev = vo
  if const.code eq 255
    let const.vtop = vo
  end
  destroy $curplot
  setplot const
  let code = code + 1
end
let iua = imax*1e6
let ratio = vtop/vddv
echo "vout(255)/vdd is $&ratio (ideal 255/768: 0.33203)"
if failed gt 0
  echo "$&failed settling measures found no crossing"
  echo "t_lsb_ns = failed"
  echo "t_fs_ns = failed"
else
  echo "t_lsb_ns = $&tlsb"
  echo "t_fs_ns = $&tfs"
end
echo "nonmono = $&nm"
echo "i_ua = $&iua"
.endc
.end
