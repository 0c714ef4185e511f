* channel: differential loss and FEXT at 1, 4 and 8 GHz
* 50 ohm a side at both ends, 200 fF a side of pad and ESD at each end
.include benches/parts/channel.spice

* copy 1: victim pair driven, 1 V differential EMF
Vvp1 evp1 0 dc 0 ac 0.5
Vvn1 evn1 0 dc 0 ac 0.5 180
Rvp1 evp1 tvp1 50
Rvn1 evn1 tvn1 50
Rap1 0 tap1 50
Ran1 0 tan1 50
Ctvp1 tvp1 0 200f
Ctvn1 tvn1 0 200f
Ctap1 tap1 0 200f
Ctan1 tan1 0 200f
X1 tvp1 tvn1 tap1 tan1 rvp1 rvn1 rap1 ran1 0 channel
Crvp1 rvp1 0 200f
Crvn1 rvn1 0 200f
Crap1 rap1 0 200f
Cran1 ran1 0 200f
Rlvp1 rvp1 0 50
Rlvn1 rvn1 0 50
Rlap1 rap1 0 50
Rlan1 ran1 0 50

* copy 2: aggressor pair driven, victim source quiet
Vap2 eap2 0 dc 0 ac 0.5
Van2 ean2 0 dc 0 ac 0.5 180
Rap2 eap2 tap2 50
Ran2 ean2 tan2 50
Rvp2 0 tvp2 50
Rvn2 0 tvn2 50
Ctvp2 tvp2 0 200f
Ctvn2 tvn2 0 200f
Ctap2 tap2 0 200f
Ctan2 tan2 0 200f
X2 tvp2 tvn2 tap2 tan2 rvp2 rvn2 rap2 ran2 0 channel
Crvp2 rvp2 0 200f
Crvn2 rvn2 0 200f
Crap2 rap2 0 200f
Cran2 ran2 0 200f
Rlvp2 rvp2 0 50
Rlvn2 rvn2 0 50
Rlap2 rap2 0 50
Rlan2 ran2 0 50

.control
set num_threads=1
* 100 MHz grid, so 1, 4 and 8 GHz are points of it
ac lin 200 0.1g 20g
let sdd21 = 2 * (v(rvp1) - v(rvn1))
let sfext = 2 * (v(rvp2) - v(rvn2))
let loss = -db(sdd21)
let fext = db(sfext)
meas ac loss1 find loss at=1g
meas ac loss4 find loss at=4g
meas ac loss8 find loss at=8g
meas ac fext8 find fext at=8g
echo "loss_db = $&loss8"
echo "loss_4g_db = $&loss4"
echo "loss_1g_db = $&loss1"
echo "fext_db = $&fext8"
.endc
.end
