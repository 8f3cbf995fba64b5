* Round-number PSP parameters in the layout of the kit's sg13g2_moslv_parm.lib, for the
* capacitance check's tests
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ swjuncap      =  3.0                         swjunasym     =  0.0
+ wvaro         =  0.0                         wot           = -1e-08                       dwq           = -1e-08
+ toxovo        =  '2e-09*sg13g2_lv_nmos_toxovo'                                           epsroxo       =  4.0
+ lov           =  '3e-08 -((1-pre_layout)*1e-08 )'
+ cjorbot       =  '0.001*sg13g2_lv_nmos_cjorbot'
+ cjorsti       =  '2e-11*sg13g2_lv_nmos_cjorsti'      cjorgat       =  '3e-11*sg13g2_lv_nmos_cjorgat'
+ vbirbot       =  1.0     vbirsti       =  1.0     vbirgat       =  1.0
+ pbot          =  0.0     psti          =  0.0     pgat          =  0.0
+ cfrw          =  '2e-16 / ng'
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ swjuncap      =  3.0                         swjunasym     =  0.0
+ wvaro         =  0.0                         wot           =  0.0                         dwq           =  0.0
+ toxovo        =  '2e-09*sg13g2_lv_pmos_toxovo'                                           epsroxo       =  4.0
+ lov           =  '2e-08 -((1-pre_layout)*1e-08 )'
+ cjorbot       =  '0.001*sg13g2_lv_pmos_cjorbot'
+ cjorsti       =  '2e-11*sg13g2_lv_pmos_cjorsti'      cjorgat       =  '3e-11*sg13g2_lv_pmos_cjorgat'
+ vbirbot       =  1.0     vbirsti       =  1.0     vbirgat       =  1.0
+ pbot          =  0.5     psti          =  0.5     pgat          =  0.5
+ cfrw          =  '1e-16 / ng'
