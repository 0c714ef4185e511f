* cmos_clocks: the tree's 1 GHz buffers and its 500 and 250 MHz dividers
.subckt cmos_clocks ck1in ck1bin ck1 ck1b ck500 ck500b ck250 ck250b ck250o reset vdd gnd

* ck1 and ck1b: nine branches and the divider, about 200 fF a phase with the wire.
* Both phases come from cml2cmos's complementary outputs through equal chains, so the
* transmission gates of the first 1:2 open and close together. Each chain has three
* stages and so takes the opposite output: the third stage delays the capture edge
* by about 60 ps, which centres it in the bit as the static latch samples it.
XMN1 ck1e ck1bin gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMP1 ck1e ck1bin vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMN2 ck1i ck1e gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMP2 ck1i ck1e vdd vdd sg13_lv_pmos w=3u l=0.13u
XMN3 ck1 ck1i gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
XMP3 ck1 ck1i vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMN4 ck1be ck1in gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMP4 ck1be ck1in vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMN5 ck1bi ck1be gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMP5 ck1bi ck1be vdd vdd sg13_lv_pmos w=3u l=0.13u
XMN6 ck1b ck1bi gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
XMP6 ck1b ck1bi vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* ck500 toggles on the rising ck1, the edge that launches the first 1:2's outputs, and
* reaches the second 1:2 through five stages. With one stage its edges came 0.24 to
* 0.30 ns after a and b changed at cold, and the falling-edge capture of ab and bb
* missed bits whenever a or b had just changed (notes/cmos-tree-second-stage.md); the
* four small stages add about 0.15 ns at cold and 0.1 ns at fast, which puts the
* edges near mid-bit at every corner. ck500 lags ck500b by one stage of the divider.
XD1 ck1 ck1b reset d500 d500b vdd gnd cmos_div2
XMN12 e500a d500b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMP12 e500a d500b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN13 e500b e500a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMP13 e500b e500a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN14 e500c e500b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMP14 e500c e500b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN15 e500d e500c gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMP15 e500d e500c vdd vdd sg13_lv_pmos w=3u l=0.13u
XMN7 ck500 e500d gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
XMP7 ck500 e500d vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMN16 f500a d500 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMP16 f500a d500 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN17 f500b f500a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMP17 f500b f500a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN18 f500c f500b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMP18 f500c f500b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN19 f500d f500c gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMP19 f500d f500c vdd vdd sg13_lv_pmos w=3u l=0.13u
XMN8 ck500b f500d gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
XMP8 ck500b f500d vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* ck250 toggles on the falling ck500, inside the second 1:2's 2 ns bits
XD2 ck500b ck500 reset d250 d250b vdd gnd cmos_div2
XMN9 ck250 d250b gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
XMP9 ck250 d250b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMN10 ck250b d250 gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
XMP10 ck250b d250 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* 250 MHz clock to the logic
XMN11 ck250o ck250b gnd gnd sg13_lv_nmos w=1u l=0.13u
XMP11 ck250o ck250b vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire est
C1 ck1 gnd 30f
C2 ck1b gnd 30f
C3 ck500 gnd 30f
C4 ck500b gnd 30f
C5 ck250 gnd 30f
C6 ck250b gnd 30f
C7 ck1i gnd 5f
C8 ck1bi gnd 5f
C9 ck250o gnd 10f
C10 ck1e gnd 5f
C11 ck1be gnd 5f
C12 e500a gnd 5f
C13 e500b gnd 5f
C14 e500c gnd 5f
C15 e500d gnd 5f
C16 f500a gnd 5f
C17 f500b gnd 5f
C18 f500c gnd 5f
C19 f500d gnd 5f
.ends cmos_clocks
