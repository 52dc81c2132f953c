ganilo tune: free-running frequency against DAC code
* Measures the free-running frequency f0 at codes 0, 8, ..., 248 and 255, with
* the RF source connected at zero amplitude and the oscillator started by a
* sub-mV kick (vtune held while it starts: stimulus.inc, start_hold);
* benches/tune_span.py takes the steepest 16 codes from a cubic through
* these points. Rows f_code0, f_code255, span16, cover57, cover64.
* At each code it also takes the baseband amplifier's output with no carrier
* (LO self-mixing through the pins' leakage, second review of the plan, case
* 3), averaged over the counted periods, and prints its change over the codes
* (bbo_span_mv, own row lo_offset_sweep): a sweep passes that change through
* the slicer's coupling.
.include benches/stimulus.inc
.include spice/ganilo.spice

.param code = 0
.param tset = 2n               $ start-up and settling before the count (vtune held to 1.5 ns)
.param nper = 100              $ periods counted
.csparam tset = tset
.csparam nper = nper
.csparam tmaxf = tmax_f

vdd  vdd 0 {vdd}
xctl iref thp thn clk vdd bench_ctl
xcode d7 d6 d5 d4 d3 d2 d1 d0 code_pins code={code}
venv env 0 0
xsrc rfp rfn env rf_src vs=0 fc=60g
xg rfp rfn d7 d6 d5 d4 d3 d2 d1 d0 clk thp thn q qb iref vdd 0 ganilo
ikick xg.tn xg.tp pulse(0 {ikick} 10p 0.5p 0.5p 0.5p 1)
xhold xg.vtune start_hold thold=1.5n

.control
option numdgt=10
let codes = vector(33)*8
let codes[32] = 255
let freqs = vector(33)
let bbos = vector(33)
let tstop = tset + (nper + 2)/50e9
echo "* code f0_ghz bbo_mv" > tune.dat
let k = 0
while k < 33
  let c = codes[k]
  alterparam code = $&c
  reset
  save v(xg.tp) v(xg.tn) v(xg.bbp) v(xg.bbn)
  tran $&tmaxf $&tstop 0 $&tmaxf
  let vd = v(xg.tp) - v(xg.tn)
  meas tran ta when vd=0 rise=1 td=$&tset
  meas tran tb when vd=0 rise=$&nper+1 td=$&tset
  let fk = nper/(tb - ta)/1e9
  let freqs[k] = fk
  let vbb = v(xg.bbp) - v(xg.bbn)
  meas tran bbk avg vbb from=$&ta to=$&tb
  let bk = bbk*1e3
  let bbos[k] = bk
  echo "$&c $&fk $&bk" >> tune.dat
  destroy all
  let k = k + 1
end
let f0g = freqs[0]
let f255g = freqs[32]
echo "f_code0_ghz = $&f0g"
echo "f_code255_ghz = $&f255g"
let bbo_span_mv = vecmax(bbos) - vecmin(bbos)
let bbo_at0 = bbos[0]
let bbo_at255 = bbos[32]
echo "no-carrier baseband offset: $&bbo_at0 mV at code 0, $&bbo_at255 mV at code 255"
echo "bbo_span_mv = $&bbo_span_mv"
.endc
.end
