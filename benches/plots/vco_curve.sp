vco_curve: gt_vco loaded as in the vco bench, VCTRL source vc through 10 kOhm, one point a run
* the script sets vc, tstep and tstop, and supplies the model header and the netlists
vddv vdd 0 {vdd}
vddl vddl 0 {vdd}
vc vcs 0 dc {vc}
rc vcs vctrl 10k
vwk wks 0 pwl(0 0 100n 0 101n {vdd})
rwk wks wake 1k
xdut vdd 0 wake vctrl vco vrun gt_vco
xdis vddl 0 vco vctrl gt_discharge
xbuf vddl 0 vco out gt_buffer
cout out 0 150f
* estimated wire loads, as in the vco bench
cwvco vco 0 11f
cwrun vrun 0 6f
.ic v(xdut.en)=0
.tran {tstep} {tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vco) v(vctrl)
run
wrdata vco_curve.dat v(vco) v(vctrl)
.endc
.end
