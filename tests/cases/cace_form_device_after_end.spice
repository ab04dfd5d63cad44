* gc2t_85c_bit CACE form check case, in the form siret/benches.tcl writes
**.subckt bench
Xdut wwl wbl rwl rbl vdd gc2t_85c_bit
XMpre rbl pre 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Vdd vdd 0 {vdd}
Vwwl wwl 0 pwl(0 {vdd} 1n {vdd} 1.25n {vwwl} 7n {vwwl}
+ 8.25n {vdd})
**** begin user architecture code
.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE{corner}CACE{mismatch}
.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE{corner}CACE{mismatch}
.option seed=CACE{seed}
.temp CACE{temperature}
.param vdd=CACE{vdd}
.include CACE{DUT_path}
.param vwwl=-1.2 thold=1e-7
.csparam vsup={vdd}
.control
tran 10p 32n 0 20p
let tmax = 1e-7 / 200
print tmax
let t_max = tmax * 1
echo $&t_max > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
**** end user architecture code
**.ends
.end
Cx wwl 0 1f
