* Riofil analog top: filter, tuning DAC, comparators and strobe buffer
* The adaptation logic sits outside this level: the decks co-simulate it
* between dec_lp/dec_bp and the code inputs.
.subckt riofil inp inn data strobe vrefp vrefn fo0 fo1 fo2 fo3 fo4 fo5
+ q0 q1 q2 q3 q4 q5 outp outn vcm clk dec_lp dec_bp vdd vss

* reference and tuning
xbias ibias vdd vss bias
xdac fo0 fo1 fo2 fo3 fo4 fo5 ibias vcm vdd vss fodac

* filter
xbiquad inp inn outp outn x1p x1n q0 q1 q2 q3 q4 q5 vcm vdd vss biquad

* sampling
xstrobe strobe clk vdd vss strobebuf
xcomplp outp outn vrefp vrefn data clk dec_lp vdd vss comp_lp
xcompbp x1p x1n vrefp vrefn data clk dec_bp vdd vss comp_bp

* wire load estimates: comparator taps, vcm trunk to five CMFBs
cwire_outp outp vss 8f
cwire_outn outn vss 8f
cwire_x1p x1p vss 10f
cwire_x1n x1n vss 10f
cwire_vcm vcm vss 30f
cwire_declp dec_lp vss 5f
cwire_decbp dec_bp vss 5f
.ends riofil
