* ==============================================================================
* arox_lane.spice : AROX read lane, pads to deserialised words
* ==============================================================================

.subckt AROX_LANE vdd vss vddq dq dqs_t dqs_c pd cal div_reset
+ dqs_code0 dqs_code1 dqs_code2 dqs_code3 dqs_code4 dqs_code5 dqs_code6 dqs_code7 dqs_code8 dqs_code9
+ dqs_code10 dqs_code11 dqs_code12 dqs_code13 dqs_code14 dqs_code15 dqs_code16 dqs_code17 dqs_code18 dqs_code19
+ dqs_code20 dqs_code21 dqs_code22 dqs_code23 dqs_code24 dqs_code25 dqs_code26 dqs_code27 dqs_code28 dqs_code29
+ dqs_code30 dqs_code31 dqs_code32 dqs_code33 dqs_code34 dqs_code35 dqs_code36 dqs_code37 dqs_code38 dqs_code39
+ dqs_code40 dqs_code41 dqs_code42 dqs_code43 dqs_code44 dqs_code45 dqs_code46 dqs_code47 dqs_code48 dqs_code49
+ dqs_code50 dqs_code51 dqs_code52 dqs_code53 dqs_code54 dqs_code55 dqs_code56 dqs_code57 dqs_code58 dqs_code59
+ dqs_code60 dqs_code61 dqs_code62 dqs_code63 dqs_code64 dqs_code65 dqs_code66 dqs_code67 dqs_code68 dqs_code69
+ dqs_code70 dqs_code71 dqs_code72 dqs_code73 dqs_code74 dqs_code75 dqs_code76 dqs_code77 dqs_code78 dqs_code79
+ dqs_code80 dqs_code81 dqs_code82 dqs_code83 dqs_code84 dqs_code85 dqs_code86 dqs_code87 dqs_code88 dqs_code89
+ dqs_code90 dqs_code91 dqs_code92 dqs_code93 dqs_code94 dqs_code95 dqs_code96 dqs_code97 dqs_code98 dqs_code99
+ dqs_code100 dqs_code101 dqs_code102 dqs_code103 dqs_code104 dqs_code105 dqs_code106 dqs_code107 dqs_code108
+ dqs_code109 dqs_code110 dqs_code111 dqs_code112 dqs_code113 dqs_code114 dqs_code115 dqs_code116 dqs_code117
+ dqs_code118 dqs_code119 dqs_code120 dqs_code121 dqs_code122 dqs_code123 dqs_code124 dqs_code125 dqs_code126
+ dqs_code127 dqs_code128 dqs_code129 dqs_code130 dqs_code131 dqs_code132 dqs_code133 dqs_code134 dqs_code135
+ dqs_code136 dqs_code137 dqs_code138 dqs_code139 dqs_code140 dqs_code141 dqs_code142 dqs_code143 dqs_code144
+ dqs_code145 dqs_code146 dqs_code147 dqs_code148 dqs_code149 dqs_code150 dqs_code151 dqs_code152 dqs_code153
+ dqs_code154 dqs_code155 dqs_code156 dqs_code157 dqs_code158 dqs_code159
+ ev_s00_sign ev_s00_mag7 ev_s00_mag6 ev_s00_mag5 ev_s00_mag4 ev_s00_mag3 ev_s00_mag2 ev_s00_mag1 ev_s00_mag0
+ ev_s01_sign ev_s01_mag7 ev_s01_mag6 ev_s01_mag5 ev_s01_mag4 ev_s01_mag3 ev_s01_mag2 ev_s01_mag1 ev_s01_mag0
+ ev_s10_sign ev_s10_mag7 ev_s10_mag6 ev_s10_mag5 ev_s10_mag4 ev_s10_mag3 ev_s10_mag2 ev_s10_mag1 ev_s10_mag0
+ ev_s11_sign ev_s11_mag7 ev_s11_mag6 ev_s11_mag5 ev_s11_mag4 ev_s11_mag3 ev_s11_mag2 ev_s11_mag1 ev_s11_mag0
+ ev_err_sign ev_err_mag7 ev_err_mag6 ev_err_mag5 ev_err_mag4 ev_err_mag3 ev_err_mag2 ev_err_mag1 ev_err_mag0
+ od_s00_sign od_s00_mag7 od_s00_mag6 od_s00_mag5 od_s00_mag4 od_s00_mag3 od_s00_mag2 od_s00_mag1 od_s00_mag0
+ od_s01_sign od_s01_mag7 od_s01_mag6 od_s01_mag5 od_s01_mag4 od_s01_mag3 od_s01_mag2 od_s01_mag1 od_s01_mag0
+ od_s10_sign od_s10_mag7 od_s10_mag6 od_s10_mag5 od_s10_mag4 od_s10_mag3 od_s10_mag2 od_s10_mag1 od_s10_mag0
+ od_s11_sign od_s11_mag7 od_s11_mag6 od_s11_mag5 od_s11_mag4 od_s11_mag3 od_s11_mag2 od_s11_mag1 od_s11_mag0
+ od_err_sign od_err_mag7 od_err_mag6 od_err_mag5 od_err_mag4 od_err_mag3 od_err_mag2 od_err_mag1 od_err_mag0
+ ev_data3 ev_data2 ev_data1 ev_data0 ev_err3 ev_err2 ev_err1 ev_err0
+ od_data3 od_data2 od_data1 od_data0 od_err3 od_err2 od_err1 od_err0
+ deser_clk

* ------------------------------------------------------------------------------
* Termination, reference and bias
* ------------------------------------------------------------------------------

Xodt_dq    dq    vddq odt48
Xodt_dqs_t dqs_t vddq odt48
Xodt_dqs_c dqs_c vddq odt48

Xvref vddq vss pd vref vref_gen

Xbias vdd vss pd nbias_ctle nbias_sum nbias_dqs
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 bias_gen

* ------------------------------------------------------------------------------
* Data path
* ------------------------------------------------------------------------------

Xctle vdd vss vddq dq vref cal pd nbias_ctle outp outn ctle

Xeven vdd vss clk_even deser_clk outp outn nbias_sum iref0 iref1 iref2 iref3 iref4
+ ev_s00_sign ev_s00_mag7 ev_s00_mag6 ev_s00_mag5 ev_s00_mag4 ev_s00_mag3 ev_s00_mag2 ev_s00_mag1 ev_s00_mag0
+ ev_s01_sign ev_s01_mag7 ev_s01_mag6 ev_s01_mag5 ev_s01_mag4 ev_s01_mag3 ev_s01_mag2 ev_s01_mag1 ev_s01_mag0
+ ev_s10_sign ev_s10_mag7 ev_s10_mag6 ev_s10_mag5 ev_s10_mag4 ev_s10_mag3 ev_s10_mag2 ev_s10_mag1 ev_s10_mag0
+ ev_s11_sign ev_s11_mag7 ev_s11_mag6 ev_s11_mag5 ev_s11_mag4 ev_s11_mag3 ev_s11_mag2 ev_s11_mag1 ev_s11_mag0
+ ev_err_sign ev_err_mag7 ev_err_mag6 ev_err_mag5 ev_err_mag4 ev_err_mag3 ev_err_mag2 ev_err_mag1 ev_err_mag0
+ d_odd d_even ev_data3 ev_data2 ev_data1 ev_data0 ev_err3 ev_err2 ev_err1 ev_err0 RX_PHASE

Xodd vdd vss clk_odd deser_clk outp outn nbias_sum iref5 iref6 iref7 iref8 iref9
+ od_s00_sign od_s00_mag7 od_s00_mag6 od_s00_mag5 od_s00_mag4 od_s00_mag3 od_s00_mag2 od_s00_mag1 od_s00_mag0
+ od_s01_sign od_s01_mag7 od_s01_mag6 od_s01_mag5 od_s01_mag4 od_s01_mag3 od_s01_mag2 od_s01_mag1 od_s01_mag0
+ od_s10_sign od_s10_mag7 od_s10_mag6 od_s10_mag5 od_s10_mag4 od_s10_mag3 od_s10_mag2 od_s10_mag1 od_s10_mag0
+ od_s11_sign od_s11_mag7 od_s11_mag6 od_s11_mag5 od_s11_mag4 od_s11_mag3 od_s11_mag2 od_s11_mag1 od_s11_mag0
+ od_err_sign od_err_mag7 od_err_mag6 od_err_mag5 od_err_mag4 od_err_mag3 od_err_mag2 od_err_mag1 od_err_mag0
+ d_even d_odd od_data3 od_data2 od_data1 od_data0 od_err3 od_err2 od_err1 od_err0 RX_PHASE

* ------------------------------------------------------------------------------
* Strobe path
* ------------------------------------------------------------------------------

Xdqs_rx vdd vss dqs_t dqs_c nbias_dqs dqs_clk dqs_rx

Xline vdd vss dqs_clk dqs_late
+ dqs_code0 dqs_code1 dqs_code2 dqs_code3 dqs_code4 dqs_code5 dqs_code6 dqs_code7 dqs_code8 dqs_code9
+ dqs_code10 dqs_code11 dqs_code12 dqs_code13 dqs_code14 dqs_code15 dqs_code16 dqs_code17 dqs_code18 dqs_code19
+ dqs_code20 dqs_code21 dqs_code22 dqs_code23 dqs_code24 dqs_code25 dqs_code26 dqs_code27 dqs_code28 dqs_code29
+ dqs_code30 dqs_code31 dqs_code32 dqs_code33 dqs_code34 dqs_code35 dqs_code36 dqs_code37 dqs_code38 dqs_code39
+ dqs_code40 dqs_code41 dqs_code42 dqs_code43 dqs_code44 dqs_code45 dqs_code46 dqs_code47 dqs_code48 dqs_code49
+ dqs_code50 dqs_code51 dqs_code52 dqs_code53 dqs_code54 dqs_code55 dqs_code56 dqs_code57 dqs_code58 dqs_code59
+ dqs_code60 dqs_code61 dqs_code62 dqs_code63 dqs_code64 dqs_code65 dqs_code66 dqs_code67 dqs_code68 dqs_code69
+ dqs_code70 dqs_code71 dqs_code72 dqs_code73 dqs_code74 dqs_code75 dqs_code76 dqs_code77 dqs_code78 dqs_code79
+ dqs_code80 dqs_code81 dqs_code82 dqs_code83 dqs_code84 dqs_code85 dqs_code86 dqs_code87 dqs_code88 dqs_code89
+ dqs_code90 dqs_code91 dqs_code92 dqs_code93 dqs_code94 dqs_code95 dqs_code96 dqs_code97 dqs_code98 dqs_code99
+ dqs_code100 dqs_code101 dqs_code102 dqs_code103 dqs_code104 dqs_code105 dqs_code106 dqs_code107 dqs_code108
+ dqs_code109 dqs_code110 dqs_code111 dqs_code112 dqs_code113 dqs_code114 dqs_code115 dqs_code116 dqs_code117
+ dqs_code118 dqs_code119 dqs_code120 dqs_code121 dqs_code122 dqs_code123 dqs_code124 dqs_code125 dqs_code126
+ dqs_code127 dqs_code128 dqs_code129 dqs_code130 dqs_code131 dqs_code132 dqs_code133 dqs_code134 dqs_code135
+ dqs_code136 dqs_code137 dqs_code138 dqs_code139 dqs_code140 dqs_code141 dqs_code142 dqs_code143 dqs_code144
+ dqs_code145 dqs_code146 dqs_code147 dqs_code148 dqs_code149 dqs_code150 dqs_code151 dqs_code152 dqs_code153
+ dqs_code154 dqs_code155 dqs_code156 dqs_code157 dqs_code158 dqs_code159
+ DELAY_LINE

Xclock vdd vss dqs_late div_reset clk_even clk_odd deser_clk clock_buffer

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Routes of the floorplan in doc/blocks/floorplan.txt, from the source block to
* the edge of each RX_PHASE, at the capacitance per um of make wires (met2
* 0.0914, met3 pair 0.1756, met3 single 0.1248, met4 0.0957 fF/um).
* clock_buffer's own Cw_even and Cw_odd stand for its output tree only.
Cwoutp      outp       vss 25.1f  $ 262 um met4 x 0.0957 = 25.1 fF
Cwoutn      outn       vss 25.1f  $ 262 um met4 x 0.0957 = 25.1 fF
Cwclk_even  clk_even   vss 12.6f  $ (105.3 + 26) um met4 x 0.0957 = 12.6 fF
Cwclk_odd   clk_odd    vss 12.6f  $ (105.3 + 26) um met4 x 0.0957 = 12.6 fF
Cwdeser_clk deser_clk  vss 25.1f  $ 2 x 131.3 um met4 x 0.0957 = 25.1 fF
Cwdqs_late  dqs_late   vss 1.5f   $ 16 um met2 x 0.0914 = 1.5 fF
Cwd_even    d_even     vss 9.8f   $ 20 um met2 x 0.0914 + 64 um met3 x 0.1248 = 9.8 fF
Cwd_odd     d_odd      vss 9.8f   $ 20 um met2 x 0.0914 + 64 um met3 x 0.1248 = 9.8 fF
Cwvref      vref       vss 1.4f   $ 15 um met2 x 0.0914 = 1.4 fF
Cwnbias_ctl nbias_ctle vss 2.7f   $ 30 um met2 x 0.0914 = 2.7 fF
Cwnbias_sum nbias_sum  vss 30.1f  $ 329 um met2 x 0.0914 = 30.1 fF
Cwnbias_dqs nbias_dqs  vss 39.3f  $ 430 um met2 x 0.0914 = 39.3 fF
Cwiref0     iref0      vss 6.0f   $ 66 um met2 x 0.0914 = 6.0 fF
Cwiref1     iref1      vss 11.7f  $ 128 um met2 x 0.0914 = 11.7 fF
Cwiref2     iref2      vss 17.4f  $ 190 um met2 x 0.0914 = 17.4 fF
Cwiref3     iref3      vss 23.0f  $ 252 um met2 x 0.0914 = 23.0 fF
Cwiref4     iref4      vss 28.7f  $ 314 um met2 x 0.0914 = 28.7 fF
Cwiref5     iref5      vss 5.1f   $ 56 um met2 x 0.0914 = 5.1 fF
Cwiref6     iref6      vss 10.8f  $ 118 um met2 x 0.0914 = 10.8 fF
Cwiref7     iref7      vss 16.5f  $ 180 um met2 x 0.0914 = 16.5 fF
Cwiref8     iref8      vss 22.1f  $ 242 um met2 x 0.0914 = 22.1 fF
Cwiref9     iref9      vss 27.8f  $ 304 um met2 x 0.0914 = 27.8 fF

.ends AROX_LANE
