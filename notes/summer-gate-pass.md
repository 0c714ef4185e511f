# Summer: DAC gates sat below vbn at the cold corner

The tail and DAC gates first reached vbn through nmos pass transistors with
their gates at vdd. In benches/summer.sp at cold (slow process, vdd 1.14 V,
-40 C) the output common mode moved by 3.4 mV between all taps at zero and all
at full scale, against 0.3 to 1.1 mV at the other corners.

An operating point at cold showed the gates of a 32-unit group 3 to 8 mV below
vbn (0.678 V): the nmos pass had 0.46 V of gate drive against a threshold
above that, so the gate leakage of the L = 2u units set a divider. Groups
behind two passes (sign line, then bit) lost more than groups behind one, so
units moved between groups changed the total current.

Fix: every pass is a transmission gate whose pmos has its bulk on ibias, so
it sees 0.68 V of gate drive with no body effect. The gates now sit within
3 uV of vbn at cold.
