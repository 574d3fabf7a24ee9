* ----------------------------------------------------------------------
* dband_wiring.spice
* RF path inductance of the drawn D-band core
* ----------------------------------------------------------------------

.subckt dband_wiring match_rf match_base match_vb emitter rf base_rf vb_rf det_emitter
*.PININFO match_rf:B match_base:B match_vb:B emitter:B rf:B base_rf:B vb_rf:B det_emitter:B

* Magic extracts capacitance only, so each RF path of dband_core is
* estimated from its drawn length l, width w and thickness t (Metal2 and
* Metal5 0.49 um, TopMetal1 2 um) as a straight bar,
*
*   L = (mu0 l / 2 pi) (ln(2 l / (w + t)) + 0.5)
*
* R is the kit's sheet resistance times the squares (Metal2 and Metal5
* 0.088 Ohm/sq, TopMetal1 0.07 Ohm/sq at its 0.25 um skin depth at
* 140 GHz, 0.018 at DC) plus the cuts (9 Ohm a cut from Via1 to Via4,
* 2.2 Ohm a TopVia1). Q is 2 pi 140 GHz L / R. Each segment below gives
* its layer, l and w in um, L, and R in ohm.
*
* The smaller C_in moves Q1 and the strap's far end left by the same
* 0.65 um, so every path keeps the W-band core's length and width. Only
* the TopMetal1 resistance and Q differ.

* ----------------------------------------------------------------------
* rf to Q1's base, through C_in
* ----------------------------------------------------------------------
* C_in is in series, so the paths on both of its sides add at the rf pin.
*   rf tab, Metal5, l 8.3, w 2                              3.98 pH  0.37
*   C_in top-plate tab, TopMetal1, l 2.6, w 3               0.28 pH  0.06
*   cuts down to Metal2: 3x3 TopVia1, 4x4 Via4, Via3, Via2           1.93
*   strap, Metal2, l 15.8, w 2, to the base_rf tab          9.64 pH  0.70
*   two Metal2 risers to the base bar, l 3.1, w 0.4         0.76 pH  0.34
*   six Via1 cuts on the base bar                                    1.50
* The risers and the base bar also lie in the choke's path, and are
* counted in this element only.
Lrf    match_rf   nrf    14.66p
Rrf    nrf        rf     4.90
* Q 2.6

* ----------------------------------------------------------------------
* base_rf pin to the strap
* ----------------------------------------------------------------------
*   base_rf tab, Metal2, l 5.7, w 1.6                       2.50 pH  0.31
Lbase  match_base nbase  2.50p
Rbase  nbase      base_rf 0.31
* Q 7.0

* ----------------------------------------------------------------------
* vb_rf pin through the 1 pF bypass to the vss pin
* ----------------------------------------------------------------------
* Both tabs lie in the choke's loop, so they add at the vb_rf pin. The
* spread of the current across the plates between the tabs, 6 um apart
* on plates 26 um wide, is left out.
*   vb_rf tab, TopMetal1, l 8.3, w 4                        2.52 pH  0.15
*   vss tab, Metal5, l 8.3, w 4                             3.00 pH  0.18
Lvb    match_vb   nvb    5.52p
Rvb    nvb        vb_rf  0.33
* Q 14.8

* ----------------------------------------------------------------------
* Q1's emitter to the det_emitter pin
* ----------------------------------------------------------------------
*   run from the emitter, Metal2, l 3.6, w 1                1.49 pH  0.32
*   down to the pin, Metal2, l 11.0, w 1                    6.99 pH  0.96
Le     det_emitter ne    8.48p
Re     ne         emitter 1.28
* Q 5.8

.ends dband_wiring
