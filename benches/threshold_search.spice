* ------------------------------------------------------------------------------
* threshold_search.spice      binary search of a comparator's trip point
* ------------------------------------------------------------------------------

* The deck defines period ahead of the line that includes this file.

* ------------------------------------------------------------------------------
* Search settings
* ------------------------------------------------------------------------------

* The range is +-64 mV about the nominal threshold and the last interval is
* 0.5 mV wide. A result within one interval of either end is refused.
.param search_warmup = 2
.param search_steps  = 8
.param search_range  = 64m
.param search_end    = {(search_warmup + search_steps) * period}
.param search_stop   = {search_end + period / 4}
.csparam search_end  = {search_end}
.csparam search_stop = {search_stop}

* ------------------------------------------------------------------------------
* Search register
* ------------------------------------------------------------------------------

* Conversion k of the search moves the offset by search_range / 2^(k+1). The
* index steps a quarter period after the rise of CLK, while the master holds,
* so it is steady whenever the master tracks.
.func search_index() {floor(time/period - 0.25) - search_warmup}
.func search_step() {search_range * pwr(2, -search_index() - 1)}

.model search_low  sw vt={-vdd/2}   vh=0.01 ron=1 roff=1e15
.model search_high sw vt={0.75*vdd} vh=0.01 ron=1 roff=1e15

* Q is the decision sampled at the last fall of CLK. ACC is the offset of
* the differential input from its nominal threshold, moved once a period.
* EDGE is 1 where every decision went the same way.
.subckt threshold_search CLK Q ACC EDGE

* Next offset, down after a high decision and up after a low one
BNEXT next 0 V = search_index() < 0 ? 0 : search_index() >= {search_steps} ? v(slave) :
+ v(slave) + (v(Q) > {vdd/2} ? -search_step() : search_step())

* Master tracks while CLK is low, slave while CLK is high
SMASTER next   master 0   CLK search_low
CMASTER master 0      1f
EMASTER buffer 0      master 0 1
SSLAVE  buffer slave  CLK 0   search_high
CSLAVE  slave  0      1f
ESLAVE  drive  0      slave  0 1

* The 1 ns edge keeps the timestep from collapsing at each move.
RACC drive ACC 1k
CACC ACC   0   1p

BEDGE EDGE 0 V = abs(v(slave)) > {search_range * (1 - pwr(2, 1 - search_steps))} ? 1 : 0

.ends threshold_search
