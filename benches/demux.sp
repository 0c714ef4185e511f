* demux: 16 Gb/s PRBS7 split into the two 8 Gb/s phase streams, each through demux14 on the real dividers
.include build/netlists/bias.spice
.include build/netlists/cml_latch.spice
.include build/netlists/emfol.spice
.include build/netlists/cml2cmos.spice
.include build/netlists/clkbuf.spice
.include cells/levels/div2.spice
.include cells/levels/demux12.spice
.include cells/levels/demux14.spice

* supplies, one ammeter a block under test
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Rm1 vdd vmid 10k
Rm2 vmid 0 10k
Vide vcc vcc_de 0
Vido vcc vcc_do 0

* bias line through the bias cell, as in the slice
Iref vcc iref 100u
XBIAS iref vbn vtt vcc vdd 0 bias

* static data for the dummy latch loads
Vdh dh 0 {vcc}
Vdl dl 0 {vcc-0.3}

* CK8: 800 mVppd EMF, 20 ps edges, 50 ohm a side, AC coupled; ckinp rises at 0 and every 125 ps
Vsp sp 0 PWL(0 0 10p 0.2 52.5p 0.2 72.5p -0.2 115p -0.2 135p 0.2) r=10p
Vsn sn 0 PWL(0 0 10p -0.2 52.5p -0.2 72.5p 0.2 115p 0.2 135p -0.2) r=10p
Rsp sp sap 50
Rsn sn san 50
Cap sap ckinp 10p
Can san ckinn 10p

* clock chain as in the lane
XCB ckinp ckinn ck8p ck8n vbn vcc 0 clkbuf
XL8a0 dh dl ck8p ck8n l8a0p l8a0n vbn vcc 0 cml_latch itail=1.2m
XL8a1 dh dl ck8n ck8p l8a1p l8a1n vbn vcc 0 cml_latch itail=1.2m
XL8a2 dh dl ck8p ck8n l8a2p l8a2n vbn vcc 0 cml_latch itail=1.2m
XL8a3 dh dl ck8n ck8p l8a3p l8a3n vbn vcc 0 cml_latch itail=1.2m
XL8b0 dh dl ck8p ck8n l8b0p l8b0n vbn vcc 0 cml_latch itail=0.8m
XL8b1 dh dl ck8n ck8p l8b1p l8b1n vbn vcc 0 cml_latch itail=0.8m
XD8 ck8p ck8n ck4ip ck4in ck4qp ck4qn 0 vbn vcc 0 div2 itail=1.2m iefi=0.5m iefq=0.5m
XD4 ck4ip ck4in ck2ip ck2in ck2qp ck2qn 0 vbn vcc 0 div2 itail=0.6m iefi=0.2m iefq=0.6m
XD2 ck2qp ck2qn ck1ip ck1in ck1qp ck1qn 0 vbn vcc 0 div2_l1 itail=0.4m
XC1I ck1ip ck1in c1i c1ib vbn vcc vdd 0 cml2cmos
XC1Q ck1qp ck1qn c1q c1qb vbn vcc vdd 0 cml2cmos

* error flip-flop on ck2q
XL2q0 dh dl ck2qp ck2qn l2q0p l2q0n vbn vcc 0 cml_latch itail=0.4m
XL2q1 dh dl ck2qn ck2qp l2q1p l2q1n vbn vcc 0 cml_latch itail=0.4m

* E stream: the even retime latch output changes 27 ps after the falling CK8 edge (L1, 50 ohm, 20 ps edges)
Vecm ecm 0 {vcc-0.15}
Vep epx ecm PWL(
+ 0.0p -0.15 80.0p -0.15 100.0p 0.15 455.0p 0.15 475.0p -0.15 830.0p -0.15 850.0p 0.15 955.0p 0.15
+ 975.0p -0.15 1205.0p -0.15 1225.0p 0.15 1330.0p 0.15 1350.0p -0.15 1580.0p -0.15 1600.0p 0.15 1830.0p 0.15
+ 1850.0p -0.15 1955.0p -0.15 1975.0p 0.15 2205.0p 0.15 2225.0p -0.15 2330.0p -0.15 2350.0p 0.15 2455.0p 0.15
+ 2475.0p -0.15 2580.0p -0.15 2600.0p 0.15 2830.0p 0.15 2850.0p -0.15 2955.0p -0.15 2975.0p 0.15 3455.0p 0.15
+ 3475.0p -0.15 3580.0p -0.15 3600.0p 0.15 3830.0p 0.15 3850.0p -0.15 4205.0p -0.15 4225.0p 0.15 4455.0p 0.15
+ 4475.0p -0.15 4580.0p -0.15 4600.0p 0.15 4705.0p 0.15 4725.0p -0.15 4955.0p -0.15 4975.0p 0.15 5080.0p 0.15
+ 5100.0p -0.15 5205.0p -0.15 5225.0p 0.15 5580.0p 0.15 5600.0p -0.15 5705.0p -0.15 5725.0p 0.15 6080.0p 0.15
+ 6100.0p -0.15 6330.0p -0.15 6350.0p 0.15 6580.0p 0.15 6600.0p -0.15 6830.0p -0.15 6850.0p 0.15 6955.0p 0.15
+ 6975.0p -0.15 7080.0p -0.15 7100.0p 0.15 7205.0p 0.15 7225.0p -0.15 7330.0p -0.15 7350.0p 0.15 7455.0p 0.15
+ 7475.0p -0.15 7580.0p -0.15 7600.0p 0.15 8455.0p 0.15 8475.0p -0.15 9205.0p -0.15 9225.0p 0.15 9330.0p 0.15
+ 9350.0p -0.15 9955.0p -0.15 9975.0p 0.15 10205.0p 0.15 10225.0p -0.15 10705.0p -0.15 10725.0p 0.15 10830.0p 0.15
+ 10850.0p -0.15 10955.0p -0.15 10975.0p 0.15 11080.0p 0.15 11100.0p -0.15 11455.0p -0.15 11475.0p 0.15 11955.0p 0.15
+ 11975.0p -0.15 12205.0p -0.15 12225.0p 0.15 12330.0p 0.15 12350.0p -0.15 12705.0p -0.15 12725.0p 0.15 12830.0p 0.15
+ 12850.0p -0.15 12955.0p -0.15 12975.0p 0.15 13205.0p 0.15 13225.0p -0.15 13455.0p -0.15 13475.0p 0.15 13830.0p 0.15
+ 13850.0p -0.15 13955.0p -0.15 13975.0p 0.15 14080.0p 0.15 14100.0p -0.15 14205.0p -0.15 14225.0p 0.15 14330.0p 0.15
+ 14350.0p -0.15 14580.0p -0.15 14600.0p 0.15 15205.0p 0.15 15225.0p -0.15 15330.0p -0.15 15350.0p 0.15 15455.0p 0.15
+ 15475.0p -0.15 15875.0p -0.15 ) r=0
Ven enx ecm PWL(
+ 0.0p 0.15 80.0p 0.15 100.0p -0.15 455.0p -0.15 475.0p 0.15 830.0p 0.15 850.0p -0.15 955.0p -0.15
+ 975.0p 0.15 1205.0p 0.15 1225.0p -0.15 1330.0p -0.15 1350.0p 0.15 1580.0p 0.15 1600.0p -0.15 1830.0p -0.15
+ 1850.0p 0.15 1955.0p 0.15 1975.0p -0.15 2205.0p -0.15 2225.0p 0.15 2330.0p 0.15 2350.0p -0.15 2455.0p -0.15
+ 2475.0p 0.15 2580.0p 0.15 2600.0p -0.15 2830.0p -0.15 2850.0p 0.15 2955.0p 0.15 2975.0p -0.15 3455.0p -0.15
+ 3475.0p 0.15 3580.0p 0.15 3600.0p -0.15 3830.0p -0.15 3850.0p 0.15 4205.0p 0.15 4225.0p -0.15 4455.0p -0.15
+ 4475.0p 0.15 4580.0p 0.15 4600.0p -0.15 4705.0p -0.15 4725.0p 0.15 4955.0p 0.15 4975.0p -0.15 5080.0p -0.15
+ 5100.0p 0.15 5205.0p 0.15 5225.0p -0.15 5580.0p -0.15 5600.0p 0.15 5705.0p 0.15 5725.0p -0.15 6080.0p -0.15
+ 6100.0p 0.15 6330.0p 0.15 6350.0p -0.15 6580.0p -0.15 6600.0p 0.15 6830.0p 0.15 6850.0p -0.15 6955.0p -0.15
+ 6975.0p 0.15 7080.0p 0.15 7100.0p -0.15 7205.0p -0.15 7225.0p 0.15 7330.0p 0.15 7350.0p -0.15 7455.0p -0.15
+ 7475.0p 0.15 7580.0p 0.15 7600.0p -0.15 8455.0p -0.15 8475.0p 0.15 9205.0p 0.15 9225.0p -0.15 9330.0p -0.15
+ 9350.0p 0.15 9955.0p 0.15 9975.0p -0.15 10205.0p -0.15 10225.0p 0.15 10705.0p 0.15 10725.0p -0.15 10830.0p -0.15
+ 10850.0p 0.15 10955.0p 0.15 10975.0p -0.15 11080.0p -0.15 11100.0p 0.15 11455.0p 0.15 11475.0p -0.15 11955.0p -0.15
+ 11975.0p 0.15 12205.0p 0.15 12225.0p -0.15 12330.0p -0.15 12350.0p 0.15 12705.0p 0.15 12725.0p -0.15 12830.0p -0.15
+ 12850.0p 0.15 12955.0p 0.15 12975.0p -0.15 13205.0p -0.15 13225.0p 0.15 13455.0p 0.15 13475.0p -0.15 13830.0p -0.15
+ 13850.0p 0.15 13955.0p 0.15 13975.0p -0.15 14080.0p -0.15 14100.0p 0.15 14205.0p 0.15 14225.0p -0.15 14330.0p -0.15
+ 14350.0p 0.15 14580.0p 0.15 14600.0p -0.15 15205.0p -0.15 15225.0p 0.15 15330.0p 0.15 15350.0p -0.15 15455.0p -0.15
+ 15475.0p 0.15 15875.0p 0.15 ) r=0
Rep epx dep 50
Ren enx den 50

* O stream: changes 27 ps after the rising CK8 edge
Vocm ocm 0 {vcc-0.15}
Vop opx ocm PWL(
+ 0.0p 0.15 517.5p 0.15 537.5p -0.15 1267.5p -0.15 1287.5p 0.15 1392.5p 0.15 1412.5p -0.15 2017.5p -0.15
+ 2037.5p 0.15 2267.5p 0.15 2287.5p -0.15 2767.5p -0.15 2787.5p 0.15 2892.5p 0.15 2912.5p -0.15 3017.5p -0.15
+ 3037.5p 0.15 3142.5p 0.15 3162.5p -0.15 3517.5p -0.15 3537.5p 0.15 4017.5p 0.15 4037.5p -0.15 4267.5p -0.15
+ 4287.5p 0.15 4392.5p 0.15 4412.5p -0.15 4767.5p -0.15 4787.5p 0.15 4892.5p 0.15 4912.5p -0.15 5017.5p -0.15
+ 5037.5p 0.15 5267.5p 0.15 5287.5p -0.15 5517.5p -0.15 5537.5p 0.15 5892.5p 0.15 5912.5p -0.15 6017.5p -0.15
+ 6037.5p 0.15 6142.5p 0.15 6162.5p -0.15 6267.5p -0.15 6287.5p 0.15 6392.5p 0.15 6412.5p -0.15 6642.5p -0.15
+ 6662.5p 0.15 7267.5p 0.15 7287.5p -0.15 7392.5p -0.15 7412.5p 0.15 7517.5p 0.15 7537.5p -0.15 8017.5p -0.15
+ 8037.5p 0.15 8392.5p 0.15 8412.5p -0.15 8767.5p -0.15 8787.5p 0.15 8892.5p 0.15 8912.5p -0.15 9142.5p -0.15
+ 9162.5p 0.15 9267.5p 0.15 9287.5p -0.15 9517.5p -0.15 9537.5p 0.15 9767.5p 0.15 9787.5p -0.15 9892.5p -0.15
+ 9912.5p 0.15 10142.5p 0.15 10162.5p -0.15 10267.5p -0.15 10287.5p 0.15 10392.5p 0.15 10412.5p -0.15 10517.5p -0.15
+ 10537.5p 0.15 10767.5p 0.15 10787.5p -0.15 10892.5p -0.15 10912.5p 0.15 11392.5p 0.15 11412.5p -0.15 11517.5p -0.15
+ 11537.5p 0.15 11767.5p 0.15 11787.5p -0.15 12142.5p -0.15 12162.5p 0.15 12392.5p 0.15 12412.5p -0.15 12517.5p -0.15
+ 12537.5p 0.15 12642.5p 0.15 12662.5p -0.15 12892.5p -0.15 12912.5p 0.15 13017.5p 0.15 13037.5p -0.15 13142.5p -0.15
+ 13162.5p 0.15 13517.5p 0.15 13537.5p -0.15 13642.5p -0.15 13662.5p 0.15 14017.5p 0.15 14037.5p -0.15 14267.5p -0.15
+ 14287.5p 0.15 14517.5p 0.15 14537.5p -0.15 14767.5p -0.15 14787.5p 0.15 14892.5p 0.15 14912.5p -0.15 15017.5p -0.15
+ 15037.5p 0.15 15142.5p 0.15 15162.5p -0.15 15267.5p -0.15 15287.5p 0.15 15392.5p 0.15 15412.5p -0.15 15517.5p -0.15
+ 15537.5p 0.15 15875.0p 0.15 ) r=0
Von onx ocm PWL(
+ 0.0p -0.15 517.5p -0.15 537.5p 0.15 1267.5p 0.15 1287.5p -0.15 1392.5p -0.15 1412.5p 0.15 2017.5p 0.15
+ 2037.5p -0.15 2267.5p -0.15 2287.5p 0.15 2767.5p 0.15 2787.5p -0.15 2892.5p -0.15 2912.5p 0.15 3017.5p 0.15
+ 3037.5p -0.15 3142.5p -0.15 3162.5p 0.15 3517.5p 0.15 3537.5p -0.15 4017.5p -0.15 4037.5p 0.15 4267.5p 0.15
+ 4287.5p -0.15 4392.5p -0.15 4412.5p 0.15 4767.5p 0.15 4787.5p -0.15 4892.5p -0.15 4912.5p 0.15 5017.5p 0.15
+ 5037.5p -0.15 5267.5p -0.15 5287.5p 0.15 5517.5p 0.15 5537.5p -0.15 5892.5p -0.15 5912.5p 0.15 6017.5p 0.15
+ 6037.5p -0.15 6142.5p -0.15 6162.5p 0.15 6267.5p 0.15 6287.5p -0.15 6392.5p -0.15 6412.5p 0.15 6642.5p 0.15
+ 6662.5p -0.15 7267.5p -0.15 7287.5p 0.15 7392.5p 0.15 7412.5p -0.15 7517.5p -0.15 7537.5p 0.15 8017.5p 0.15
+ 8037.5p -0.15 8392.5p -0.15 8412.5p 0.15 8767.5p 0.15 8787.5p -0.15 8892.5p -0.15 8912.5p 0.15 9142.5p 0.15
+ 9162.5p -0.15 9267.5p -0.15 9287.5p 0.15 9517.5p 0.15 9537.5p -0.15 9767.5p -0.15 9787.5p 0.15 9892.5p 0.15
+ 9912.5p -0.15 10142.5p -0.15 10162.5p 0.15 10267.5p 0.15 10287.5p -0.15 10392.5p -0.15 10412.5p 0.15 10517.5p 0.15
+ 10537.5p -0.15 10767.5p -0.15 10787.5p 0.15 10892.5p 0.15 10912.5p -0.15 11392.5p -0.15 11412.5p 0.15 11517.5p 0.15
+ 11537.5p -0.15 11767.5p -0.15 11787.5p 0.15 12142.5p 0.15 12162.5p -0.15 12392.5p -0.15 12412.5p 0.15 12517.5p 0.15
+ 12537.5p -0.15 12642.5p -0.15 12662.5p 0.15 12892.5p 0.15 12912.5p -0.15 13017.5p -0.15 13037.5p 0.15 13142.5p 0.15
+ 13162.5p -0.15 13517.5p -0.15 13537.5p 0.15 13642.5p 0.15 13662.5p -0.15 14017.5p -0.15 14037.5p 0.15 14267.5p 0.15
+ 14287.5p -0.15 14517.5p -0.15 14537.5p 0.15 14767.5p 0.15 14787.5p -0.15 14892.5p -0.15 14912.5p 0.15 15017.5p 0.15
+ 15037.5p -0.15 15142.5p -0.15 15162.5p 0.15 15267.5p 0.15 15287.5p -0.15 15392.5p -0.15 15412.5p 0.15 15517.5p 0.15
+ 15537.5p -0.15 15875.0p -0.15 ) r=0
Rop opx dop 50
Ron onx don 50

* demultiplexers: E on ck4i, O on ck4q, both on ck2q
XDE dep den ck4ip ck4in ck2qp ck2qn e0p e0n e1p e1n e2p e2n e3p e3n vbn vcc_de 0 demux14
XDO dop don ck4qp ck4qn ck2qp ck2qn o0p o0n o1p o1n o2p o2n o3p o3n vbn vcc_do 0 demux14

* lines into cml2cmos as in the lane
XCE0 e0p e0n ce0 ce0b vbn vcc vdd 0 cml2cmos
XCE1 e1p e1n ce1 ce1b vbn vcc vdd 0 cml2cmos
XCE2 e2p e2n ce2 ce2b vbn vcc vdd 0 cml2cmos
XCE3 e3p e3n ce3 ce3b vbn vcc vdd 0 cml2cmos
XCO0 o0p o0n co0 co0b vbn vcc vdd 0 cml2cmos
XCO1 o1p o1n co1 co1b vbn vcc vdd 0 cml2cmos
XCO2 o2p o2n co2 co2b vbn vcc vdd 0 cml2cmos
XCO3 o3p o3n co3 co3b vbn vcc vdd 0 cml2cmos

.control
option noinit
tran 1p 20.5n 0 2p

* bits sent on each phase, one PRBS7 period
compose etx values 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0
compose otx values 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1
let etx2 = vector(254)
let otx2 = vector(254)
let i = 0
while i < 254
  let etx2[i] = etx[i % 127]
  let otx2[i] = otx[i % 127]
  let i = i + 1
end

* lines sampled on each falling ck2q edge (mid-bit) from 4 ns
let de0 = v(e0p) - v(e0n)
let de1 = v(e1p) - v(e1n)
let de2 = v(e2p) - v(e2n)
let de3 = v(e3p) - v(e3n)
let do0 = v(o0p) - v(o0n)
let do1 = v(o1p) - v(o1n)
let do2 = v(o2p) - v(o2n)
let do3 = v(o3p) - v(o3n)
let nw = 32
let te = 0
let a0 = 0
let a1 = 0
let a2 = 0
let a3 = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let erx = vector(4*nw)
let orx = vector(4*nw)
let j = 0
while j < nw
  let kk = j + 1
  meas tran te when v(ck2qp)=v(ck2qn) fall=$&kk td=4n
  meas tran a0 find de0 at=$&te
  meas tran a1 find de1 at=$&te
  meas tran a2 find de2 at=$&te
  meas tran a3 find de3 at=$&te
  meas tran b0 find do0 at=$&te
  meas tran b1 find do1 at=$&te
  meas tran b2 find do2 at=$&te
  meas tran b3 find do3 at=$&te
  let erx[4*j] = a0 gt 0
  let erx[4*j+1] = a1 gt 0
  let erx[4*j+2] = a2 gt 0
  let erx[4*j+3] = a3 gt 0
  let orx[4*j] = b0 gt 0
  let orx[4*j+1] = b1 gt 0
  let orx[4*j+2] = b2 gt 0
  let orx[4*j+3] = b3 gt 0
  let j = j + 1
end

* latency: the offset with the fewest errors, on each phase
let nb = 4*nw
let emin = nb
let omin = nb
let lat = 0
while lat < 127
  let ee = mean(abs(erx - etx2[lat,lat+nb-1])) * nb
  let eo = mean(abs(orx - otx2[lat,lat+nb-1])) * nb
  if ee < emin
    let emin = ee
  end
  if eo < omin
    let omin = eo
  end
  let lat = lat + 1
end
let errors = emin + omin
let bits = 2*nb

* launch (rising ck2q) to line change, and to the 1 GHz edges (L1 and after cml2cmos)
let tl = 0
let tr = 0
let tq = 0
let tqc = 0
let tlc = 0
meas tran tl when v(e0p)=v(e0n) cross=1 td=10n
let tx = tl - 450p
meas tran tr when v(ck2qp)=v(ck2qn) rise=1 td=$&tx
let t_line_ps = 1e12 * (tl - tr)
meas tran tq when v(ck1qp)=v(ck1qn) cross=1 td=$&tr
meas tran tqc when v(c1q)=v(vmid) cross=1 td=$&tq
meas tran tlc when v(ce0)=v(vmid) cross=1 td=$&tl
let t_ck1q_ps = 1e12 * (tq - tr)
let t_ck1q_cmos_ps = 1e12 * (tqc - tr)
let t_line_cmos_ps = 1e12 * (tlc - tr)

meas tran i_de avg i(vide) from=5n to=20n
meas tran i_do avg i(vido) from=5n to=20n
let i_demux14_ma = 500 * (i_de + i_do)

print errors
print bits
print emin omin
print t_line_ps t_ck1q_ps t_line_cmos_ps t_ck1q_cmos_ps i_demux14_ma
.endc
.end
