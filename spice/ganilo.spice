* ganilo: 57-64 GHz OOK self-demodulator, top level. It only wires the blocks.
*
* rfp rfn   RF pins, DC common mode ~0.3 V (held by the mixer), fed by the
*           bench's 100 ohm differential source through DC blocks
* d7..d0    DAC code (sweep logic, or the bench), 0/vdd levels
* clk       slicer clock, 1 GHz
* thp thn   slicer threshold pins (bench DC levels)
* q qb      slicer decisions
* iref      100 uA reference current from the bench, fed from vdd
* vdd vss   1.08 to 1.32 V supply, ground
*
* Inner nets: tp tn (tank, LO), vtune (DAC to varactors), ifp ifn (mixer IF),
* bbp bbn (baseband amplifier output), ib_* (bias currents).
.subckt ganilo rfp rfn d7 d6 d5 d4 d3 d2 d1 d0 clk thp thn q qb iref vdd vss
xbias iref ib_gm ib_osc ib_mix ib_amp vdd vss bias
xgm   rfp rfn tp tn ib_gm vdd vss inj_gm
xind  tp tn vdd tank_ind
xosc  tp tn vtune ib_osc vdd vss osc_core
xmix  rfp rfn tp tn ifp ifn ib_mix vdd vss mixer
xamp  ifn ifp bbp bbn ib_amp vdd vss bbamp   $ IF crossed: a locked burst steps bbp-bbn positive
xslc  bbp bbn thp thn clk q qb vdd vss slicer
xdac  d7 d6 d5 d4 d3 d2 d1 d0 vtune vdd vss dac8

* Estimated loads of the wires between blocks. They stay when osc_core and
* mixer are drawn: a block's extraction adds only the wiring inside it, never
* these joins (second review of the plan, case 5: 3 fF a tank node moves code
* 255 down ~2%). Only estimates of wiring inside a block would go with its
* extraction, and there are none here.
cwtp   tp    vss 3f    $ wire load: tank node, tank_ind to osc_core, inj_gm, mixer, ~60 um
cwtn   tn    vss 3f    $ wire load
cwvt   vtune vss 5f    $ wire load: DAC to varactor banks, ~200 um
cwrfp  rfp   vss 3f    $ wire load: pin to mixer RF side
cwrfn  rfn   vss 3f    $ wire load
cwifp  ifp   vss 2f    $ wire load: mixer IF to bbamp gates
cwifn  ifn   vss 2f    $ wire load
.ends ganilo
