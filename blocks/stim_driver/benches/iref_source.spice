* ------------------------------------------------------------------------------
* iref_source.spice    Bias generator current that fades with VDD
* ------------------------------------------------------------------------------

* The bias generator runs from VDD, so its current fades to zero over the last
* 0.3 V below VDD and is zero without VDD. The smoothstep keeps the slope
* continuous for the Newton steps.
.func smoothstep(x) {x * x * (3 - 2 * x)}
.func fade(headroom) {smoothstep(min(max(headroom / 0.3, 0), 1))}

* The current has no default, so that an instance without one draws nothing
* and the bench shows it.
.subckt iref_source vdd iref current=0
Bsource vdd iref I = {current} * fade(v(vdd) - v(iref))
.ends iref_source
