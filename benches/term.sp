* term bench: differential termination at low frequency
.include cells/bias.spice
.include cells/rxpad.spice
.include cells/term.spice

* chosen code and the middle code
.param tcode=16
.param mcode=16

Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}

* chosen code
Iref1 vcc iref1 100u
XB1 iref1 vbn1 vtt1 vcc vdd 0 bias
XPP1 padp1 vcc 0 rxpad
XPN1 padn1 vcc 0 rxpad
XT1 padp1 padn1 vtt1 a0 a1 a2 a3 a4 vcc vdd 0 term
Va0 a0 0 {vdd*(floor(tcode/1)-2*floor(tcode/2))}
Va1 a1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
Va2 a2 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
Va3 a3 0 {vdd*(floor(tcode/8)-2*floor(tcode/16))}
Va4 a4 0 {vdd*(floor(tcode/16)-2*floor(tcode/32))}
I1 padn1 padp1 dc 0 ac 1

* middle code, a second copy so one ac run gives both
Iref2 vcc iref2 100u
XB2 iref2 vbn2 vtt2 vcc vdd 0 bias
XPP2 padp2 vcc 0 rxpad
XPN2 padn2 vcc 0 rxpad
XT2 padp2 padn2 vtt2 b0 b1 b2 b3 b4 vcc vdd 0 term
Vb0 b0 0 {vdd*(floor(mcode/1)-2*floor(mcode/2))}
Vb1 b1 0 {vdd*(floor(mcode/2)-2*floor(mcode/4))}
Vb2 b2 0 {vdd*(floor(mcode/4)-2*floor(mcode/8))}
Vb3 b3 0 {vdd*(floor(mcode/8)-2*floor(mcode/16))}
Vb4 b4 0 {vdd*(floor(mcode/16)-2*floor(mcode/32))}
I2 padn2 padp2 dc 0 ac 1

.control
op
let vtt_v = v(vtt1)
print vtt_v
ac lin 1 1meg 1meg
let rdiff_ohm = mag(v(padp1)-v(padn1))
let raw_ohm = mag(v(padp2)-v(padn2))
print rdiff_ohm
print raw_ohm
.endc
.end
