* ==============================================================================
* channel.spice : DQ and DQS board channel bench models
* ==============================================================================

* Lumped 40 ohm ladders, 30 ps a section, so the ladder cutoff (about 10 GHz)
* stays well above 5 GHz. Insertion loss of the DQ victim at 800 MHz is 9.5 dB
* against a 40 ohm reference at both ends, pads included.

* ------------------------------------------------------------------------------
* Sections of three coupled lines
* ------------------------------------------------------------------------------

* The two R||L branches raise the series resistance with frequency as the skin
* effect does, and Rd-Cd adds a conductance that rises with frequency for the
* dielectric loss. Inductive coupling exceeds capacitive coupling, as on a
* microstrip, so far-end crosstalk appears.
.subckt CHANNEL_TRACE3 ai vi bi ao vo bo
+ l=1.2n cg=0.66p cm=0.045p kl=0.1 kl2=0.02 r=0.1
+ rs1=1.8 ls1=0.51n rs2=3.0 ls2=0.16n rd=600 cd=0.19p
Ra   ai a1 {r}
Rsa1 a1 a2 {rs1}
Lsa1 a1 a2 {ls1}
Rsa2 a2 a3 {rs2}
Lsa2 a2 a3 {ls2}
La   a3 ao {l}
Ca   ao 0  {cg}
Rda  ao ad {rd}
Cda  ad 0  {cd}

Rv   vi v1 {r}
Rsv1 v1 v2 {rs1}
Lsv1 v1 v2 {ls1}
Rsv2 v2 v3 {rs2}
Lsv2 v2 v3 {ls2}
Lv   v3 vo {l}
Cv   vo 0  {cg}
Rdv  vo vd {rd}
Cdv  vd 0  {cd}

Rb   bi b1 {r}
Rsb1 b1 b2 {rs1}
Lsb1 b1 b2 {ls1}
Rsb2 b2 b3 {rs2}
Lsb2 b2 b3 {ls2}
Lb   b3 bo {l}
Cb   bo 0  {cg}
Rdb  bo bd {rd}
Cdb  bd 0  {cd}

Cav  ao vo {cm}
Cvb  vo bo {cm}
Kav  La Lv {kl}
Kvb  Lv Lb {kl}
Kab  La Lb {kl2}
.ends

* About 27 ps of 52 ohm connector, more strongly coupled than the trace
.subckt CHANNEL_JOINT3 ai vi bi ao vo bo
+ l=1.4n cg=0.42p cm=0.045p kl=0.15 kl2=0.03 r=0.05
Ra   ai a1 {r}
La   a1 ao {l}
Ca   ao 0  {cg}

Rv   vi v1 {r}
Lv   v1 vo {l}
Cv   vo 0  {cg}

Rb   bi b1 {r}
Lb   b1 bo {l}
Cb   bo 0  {cg}

Cav  ao vo {cm}
Cvb  vo bo {cm}
Kav  La Lv {kl}
Kvb  Lv Lb {kl}
Kab  La Lb {kl2}
.ends

.subckt CHANNEL_TRACE3_X10 ai vi bi ao vo bo
X0 ai vi bi   a1 v1 b1   CHANNEL_TRACE3
X1 a1 v1 b1   a2 v2 b2   CHANNEL_TRACE3
X2 a2 v2 b2   a3 v3 b3   CHANNEL_TRACE3
X3 a3 v3 b3   a4 v4 b4   CHANNEL_TRACE3
X4 a4 v4 b4   a5 v5 b5   CHANNEL_TRACE3
X5 a5 v5 b5   a6 v6 b6   CHANNEL_TRACE3
X6 a6 v6 b6   a7 v7 b7   CHANNEL_TRACE3
X7 a7 v7 b7   a8 v8 b8   CHANNEL_TRACE3
X8 a8 v8 b8   a9 v9 b9   CHANNEL_TRACE3
X9 a9 v9 b9   ao vo bo   CHANNEL_TRACE3
.ends

* ------------------------------------------------------------------------------
* Sections of one line
* ------------------------------------------------------------------------------

* The coupled trace with the neighbours' capacitance taken to ground. The first
* skin branch is slightly stronger to make up for the energy that the coupled
* victim loses to its neighbours, so both channels lose 9.5 dB at 800 MHz.
.subckt CHANNEL_TRACE1 i o
+ l=1.2n cg=0.66p cm=0.045p r=0.1
+ rs1=1.85 ls1=0.53n rs2=3.0 ls2=0.16n rd=600 cd=0.19p
R   i  n1 {r}
Rs1 n1 n2 {rs1}
Ls1 n1 n2 {ls1}
Rs2 n2 n3 {rs2}
Ls2 n2 n3 {ls2}
L   n3 o  {l}
C   o  0  {cg+2*cm}
Rd  o  nd {rd}
Cd  nd 0  {cd}
.ends

.subckt CHANNEL_JOINT1 i o
+ l=1.4n cg=0.42p cm=0.045p r=0.05
R   i  n1 {r}
L   n1 o  {l}
C   o  0  {cg+2*cm}
.ends

.subckt CHANNEL_TRACE1_X10 i o
X0 i   n1  CHANNEL_TRACE1
X1 n1  n2  CHANNEL_TRACE1
X2 n2  n3  CHANNEL_TRACE1
X3 n3  n4  CHANNEL_TRACE1
X4 n4  n5  CHANNEL_TRACE1
X5 n5  n6  CHANNEL_TRACE1
X6 n6  n7  CHANNEL_TRACE1
X7 n7  n8  CHANNEL_TRACE1
X8 n8  n9  CHANNEL_TRACE1
X9 n9  o   CHANNEL_TRACE1
.ends

* ------------------------------------------------------------------------------
* DQ victim with both neighbours
* ------------------------------------------------------------------------------

* 1.2 ns of trace from the DRAM, then the connector at the receiver end
.subckt CHANNEL_DQ3 near_a near_v near_b far_a far_v far_b
Cpad_na near_a 0 200f
Cpad_nv near_v 0 200f
Cpad_nb near_b 0 200f

X1  near_a near_v near_b  a1 v1 b1  CHANNEL_TRACE3_X10
X2  a1 v1 b1              a2 v2 b2  CHANNEL_TRACE3_X10
X3  a2 v2 b2              a3 v3 b3  CHANNEL_TRACE3_X10
X4  a3 v3 b3              a4 v4 b4  CHANNEL_TRACE3_X10
XJ1 a4 v4 b4              a5 v5 b5  CHANNEL_JOINT3
XJ2 a5 v5 b5              far_a far_v far_b  CHANNEL_JOINT3

Cpad_fa far_a 0 200f
Cpad_fv far_v 0 200f
Cpad_fb far_b 0 200f
.ends

* ------------------------------------------------------------------------------
* DQS pair
* ------------------------------------------------------------------------------

* Two uncoupled lines of the same loss and length as the DQ victim
.subckt CHANNEL_DQS near_t near_c far_t far_c
Cpad_nt near_t 0 200f
Cpad_nc near_c 0 200f

Xt1  near_t t1  CHANNEL_TRACE1_X10
Xt2  t1 t2      CHANNEL_TRACE1_X10
Xt3  t2 t3      CHANNEL_TRACE1_X10
Xt4  t3 t4      CHANNEL_TRACE1_X10
XJt1 t4 t5      CHANNEL_JOINT1
XJt2 t5 far_t   CHANNEL_JOINT1

Xc1  near_c c1  CHANNEL_TRACE1_X10
Xc2  c1 c2      CHANNEL_TRACE1_X10
Xc3  c2 c3      CHANNEL_TRACE1_X10
Xc4  c3 c4      CHANNEL_TRACE1_X10
XJc1 c4 c5      CHANNEL_JOINT1
XJc2 c5 far_c   CHANNEL_JOINT1

Cpad_ft far_t 0 200f
Cpad_fc far_c 0 200f
.ends
