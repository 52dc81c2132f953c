* ==========================================================================
* ganilo.spice   top level and receiver level, wiring only
* ==========================================================================

* ---- front end: every block but the DAC and the slicer's latch -------------
* Benches that judge no decision carry this level and drive vtune as the DAC
* would; the slicer's front half stays as the baseband amplifier's load.
.subckt ganilo_fe rfp rfn vtune thp thn ssn ssp stn stp iref vdd vss
xbias  iref  ib_gm  ib_osc  ib_mix  ib_amp  vdd  vss  bias
xgm    rfp   rfn    tp      tn      ib_gm   vdd  vss  inj_gm
xind   tp    tn     vdd     tank_ind
xosc   tp    tn     vtune   ib_osc  vdd     vss  osc_core
xmix   rfp   rfn    tp      tn      ifp     ifn  ib_mix  vdd  vss  mixer
* IF crossed: a locked burst steps bbp - bbn positive
xamp   ifn   ifp    bbp     bbn     ib_amp  vdd  vss  bbamp
xslc   bbp   bbn    thp     thn     ssn     ssp  stn  stp  vdd  vss  slicer_front

* ---- wire loads between blocks ----------------------------------------------
* Estimates of the joins, not of wiring inside a block: they stay when
* osc_core and mixer are drawn, since no block's extraction holds them.
cwtp   tp     vss  3f    $ tank node: tank_ind, osc_core, inj_gm, mixer, ~60 um
cwtn   tn     vss  3f
cwvt   vtune  vss  5f    $ DAC to the varactor banks, ~200 um
cwrfp  rfp    vss  3f    $ pin to the mixer's RF side
cwrfn  rfn    vss  3f
cwifp  ifp    vss  2f    $ mixer IF to the bbamp gates
cwifn  ifn    vss  2f
.ends ganilo_fe

* ---- receiver: every block but the DAC -------------------------------------
.subckt ganilo_rx rfp rfn vtune clk thp thn q qb iref vdd vss
xfe    rfp  rfn  vtune  thp  thn  ssn  ssp  stn  stp  iref  vdd  vss  ganilo_fe
xlt    ssn  ssp  stn    stp  clk  q    qb   vdd  vss  slicer_latch
.ends ganilo_rx

* ---- top ------------------------------------------------------------------
.subckt ganilo rfp rfn d7 d6 d5 d4 d3 d2 d1 d0 clk thp thn q qb iref vdd vss
xrx    rfp  rfn  vtune  clk  thp  thn  q  qb  iref  vdd  vss  ganilo_rx
xdac   d7   d6   d5     d4   d3   d2   d1  d0  vtune  vdd  vss  dac8
.ends ganilo
