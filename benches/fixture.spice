* The filter at the bench: supply, mid-supply, PTAT reference with limited compliance, range pin,
* and 0.5 pF on each output. The deck drives IN through its own source impedance.
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2+vcmoff}
bref vdd iref i = {iref0}*(temper+273.15)/300.15*(1-exp(-(v(vdd)-v(iref))/0.05))
vrange range 0 {rng*vdd}
xdut vdd 0 vcm in iref range lp bp hp jesquad
clp lp 0 0.5p
cbp bp 0 0.5p
chp hp 0 0.5p
