* ==============================================================================
* channel.spice : DQ and DQS board channel bench models
* ==============================================================================

* Lumped 40 ohm ladders of ten 120 ps pi sections, with a ladder cutoff near
* 2.6 GHz. Insertion loss of the DQ victim at 800 MHz is 9.5 dB against a
* 40 ohm reference at both ends, pads included.

* Values are given for 30 ps of line, and each section lumps n = 4 of these.
* Series R, L and the skin branches scale with n, the shunt C and dielectric
* admittance scale with n too, so impedance, flight time and loss per unit
* length are kept. The shunt is split in halves at both ends of a section, so
* neither end of the line carries an extra half section of capacitance.

* ------------------------------------------------------------------------------
* Sections of three coupled lines
* ------------------------------------------------------------------------------

* The two R||L branches raise the series resistance with frequency as the skin
* effect does, and Rd-Cd adds a conductance that rises with frequency for the
* dielectric loss. Inductive coupling exceeds capacitive coupling, as on a
* microstrip, so far-end crosstalk appears. The first skin branch is trimmed
* down from 1.8 ohm, 0.51 nH because the coarse ladder adds loss of its own.
.subckt CHANNEL_TRACE3 ai vi bi ao vo bo
+ n=4 l=1.2n cg=0.66p cm=0.045p kl=0.1 kl2=0.02 r=0.1
+ rs1=1.562 ls1=0.4426n rs2=3.0 ls2=0.16n rd=600 cd=0.19p
Ra    ai  a1  {n*r}
Rsa1  a1  a2  {n*rs1}
Lsa1  a1  a2  {n*ls1}
Rsa2  a2  a3  {n*rs2}
Lsa2  a2  a3  {n*ls2}
La    a3  ao  {n*l}
Cai   ai  0   {n*cg/2}
Cao   ao  0   {n*cg/2}
Rdai  ai  dai {2*rd/n}
Cdai  dai 0   {n*cd/2}
Rdao  ao  dao {2*rd/n}
Cdao  dao 0   {n*cd/2}

Rv    vi  v1  {n*r}
Rsv1  v1  v2  {n*rs1}
Lsv1  v1  v2  {n*ls1}
Rsv2  v2  v3  {n*rs2}
Lsv2  v2  v3  {n*ls2}
Lv    v3  vo  {n*l}
Cvi   vi  0   {n*cg/2}
Cvo   vo  0   {n*cg/2}
Rdvi  vi  dvi {2*rd/n}
Cdvi  dvi 0   {n*cd/2}
Rdvo  vo  dvo {2*rd/n}
Cdvo  dvo 0   {n*cd/2}

Rb    bi  b1  {n*r}
Rsb1  b1  b2  {n*rs1}
Lsb1  b1  b2  {n*ls1}
Rsb2  b2  b3  {n*rs2}
Lsb2  b2  b3  {n*ls2}
Lb    b3  bo  {n*l}
Cbi   bi  0   {n*cg/2}
Cbo   bo  0   {n*cg/2}
Rdbi  bi  dbi {2*rd/n}
Cdbi  dbi 0   {n*cd/2}
Rdbo  bo  dbo {2*rd/n}
Cdbo  dbo 0   {n*cd/2}

Cavi  ai  vi  {n*cm/2}
Cavo  ao  vo  {n*cm/2}
Cvbi  vi  bi  {n*cm/2}
Cvbo  vo  bo  {n*cm/2}
Kav   La  Lv  {kl}
Kvb   Lv  Lb  {kl}
Kab   La  Lb  {kl2}
.ends

* About 53 ps of 52 ohm connector in one section, more strongly coupled than
* the trace
.subckt CHANNEL_JOINT3 ai vi bi ao vo bo
+ n=2 l=1.4n cg=0.42p cm=0.045p kl=0.15 kl2=0.03 r=0.05
Ra    ai  a1  {n*r}
La    a1  ao  {n*l}
Cai   ai  0   {n*cg/2}
Cao   ao  0   {n*cg/2}

Rv    vi  v1  {n*r}
Lv    v1  vo  {n*l}
Cvi   vi  0   {n*cg/2}
Cvo   vo  0   {n*cg/2}

Rb    bi  b1  {n*r}
Lb    b1  bo  {n*l}
Cbi   bi  0   {n*cg/2}
Cbo   bo  0   {n*cg/2}

Cavi  ai  vi  {n*cm/2}
Cavo  ao  vo  {n*cm/2}
Cvbi  vi  bi  {n*cm/2}
Cvbo  vo  bo  {n*cm/2}
Kav   La  Lv  {kl}
Kvb   Lv  Lb  {kl}
Kab   La  Lb  {kl2}
.ends

* ------------------------------------------------------------------------------
* Sections of one line
* ------------------------------------------------------------------------------

* The coupled trace with the neighbours' capacitance taken to ground. The first
* skin branch is slightly stronger to make up for the energy that the coupled
* victim loses to its neighbours, so both channels lose 9.5 dB at 800 MHz.
.subckt CHANNEL_TRACE1 i o
+ n=4 l=1.2n cg=0.66p cm=0.045p r=0.1
+ rs1=1.613 ls1=0.462n rs2=3.0 ls2=0.16n rd=600 cd=0.19p
R     i   n1  {n*r}
Rs1   n1  n2  {n*rs1}
Ls1   n1  n2  {n*ls1}
Rs2   n2  n3  {n*rs2}
Ls2   n2  n3  {n*ls2}
L     n3  o   {n*l}
Ci    i   0   {n*(cg+2*cm)/2}
Co    o   0   {n*(cg+2*cm)/2}
Rdi   i   di  {2*rd/n}
Cdi   di  0   {n*cd/2}
Rdo   o   do  {2*rd/n}
Cdo   do  0   {n*cd/2}
.ends

.subckt CHANNEL_JOINT1 i o
+ n=2 l=1.4n cg=0.42p cm=0.045p r=0.05
R     i   n1  {n*r}
L     n1  o   {n*l}
Ci    i   0   {n*(cg+2*cm)/2}
Co    o   0   {n*(cg+2*cm)/2}
.ends

* ------------------------------------------------------------------------------
* DQ victim with both neighbours
* ------------------------------------------------------------------------------

* 1.2 ns of trace from the DRAM, then the connector at the receiver end
.subckt CHANNEL_DQ3 near_a near_v near_b far_a far_v far_b
Cpad_na near_a 0 200f
Cpad_nv near_v 0 200f
Cpad_nb near_b 0 200f

X1  near_a near_v near_b  a1 v1 b1           CHANNEL_TRACE3
X2  a1 v1 b1              a2 v2 b2           CHANNEL_TRACE3
X3  a2 v2 b2              a3 v3 b3           CHANNEL_TRACE3
X4  a3 v3 b3              a4 v4 b4           CHANNEL_TRACE3
X5  a4 v4 b4              a5 v5 b5           CHANNEL_TRACE3
X6  a5 v5 b5              a6 v6 b6           CHANNEL_TRACE3
X7  a6 v6 b6              a7 v7 b7           CHANNEL_TRACE3
X8  a7 v7 b7              a8 v8 b8           CHANNEL_TRACE3
X9  a8 v8 b8              a9 v9 b9           CHANNEL_TRACE3
X10 a9 v9 b9              a10 v10 b10        CHANNEL_TRACE3
XJ  a10 v10 b10           far_a far_v far_b  CHANNEL_JOINT3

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

Xt1  near_t t1   CHANNEL_TRACE1
Xt2  t1  t2      CHANNEL_TRACE1
Xt3  t2  t3      CHANNEL_TRACE1
Xt4  t3  t4      CHANNEL_TRACE1
Xt5  t4  t5      CHANNEL_TRACE1
Xt6  t5  t6      CHANNEL_TRACE1
Xt7  t6  t7      CHANNEL_TRACE1
Xt8  t7  t8      CHANNEL_TRACE1
Xt9  t8  t9      CHANNEL_TRACE1
Xt10 t9  t10     CHANNEL_TRACE1
XJt  t10 far_t   CHANNEL_JOINT1

Xc1  near_c c1   CHANNEL_TRACE1
Xc2  c1  c2      CHANNEL_TRACE1
Xc3  c2  c3      CHANNEL_TRACE1
Xc4  c3  c4      CHANNEL_TRACE1
Xc5  c4  c5      CHANNEL_TRACE1
Xc6  c5  c6      CHANNEL_TRACE1
Xc7  c6  c7      CHANNEL_TRACE1
Xc8  c7  c8      CHANNEL_TRACE1
Xc9  c8  c9      CHANNEL_TRACE1
Xc10 c9  c10     CHANNEL_TRACE1
XJc  c10 far_c   CHANNEL_JOINT1

Cpad_ft far_t 0 200f
Cpad_fc far_c 0 200f
.ends
