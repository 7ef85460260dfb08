* Two cards with round values for the hand capacitance tests
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ swgeo         =  1.0                         swjuncap      =  3.0                         swjunasym     =  0.0
+ lvaro         =  0.0                         lvarl         =  0.0                         lvarw         =  0.0
+ wvaro         =  0.0                         wvarl         =  0.0                         wvarw         =  0.0
+ lap           =  1e-08                       wot           =  0.0                         dwq           =  0.0
+ dlq           = '-1e-08 -((1-pre_layout)*1e-08 )'
+ toxo          =  '2e-09*sg13g2_lv_nmos_toxo'                                            epsroxo       =  3.9
+ toxovo        =  2e-09                       lov           =  '3e-08 -((1-pre_layout)*1e-08 )'
+ cfrw          =  '2e-16 / ng'
+ cjorbot       =  0.001                       cjorsti       =  2e-11                       cjorgat       =  3e-11

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ swgeo         =  1.0                         swjuncap      =  3.0                         swjunasym     =  0.0
+ lvaro         =  1e-08                       lvarl         =  0.0                         lvarw         =  0.0
+ wvaro         =  0.0                         wvarl         =  0.0                         wvarw         =  0.0
+ lap           =  1e-08                       wot           =  5e-08                       dwq           =  5e-08
+ dlq           = -2e-08
+ toxo          =  2e-09                       epsroxo       =  3.9                         toxovo        =  2e-09
+ lov           =  2e-08                       cfrw          =  '1e-16 / ng'
+ cjorbot       =  '0.001*sg13g2_lv_pmos_cjorbot'                                         cjorsti       =  1e-11
+ cjorgat       =  2e-11
