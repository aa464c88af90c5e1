* ==============================================================================
* residue_run.sp : transient run and residue table of the stage decks
* ==============================================================================
* The deck gives .tran; the table goes to residue.txt in the run folder.

.options klu

.control
set num_threads=1
save v(xdut.phi1e) v(phi2e) v(xdut.phi2) v(xdut.clsa) v(xdut.strobe) v(xdut.ramp)
+ v(xdut.xm.stop) v(vinp) v(vinn) v(outp) v(outn) v(xdut.xm.xc_xp) v(xdut.xm.xc_xn) v(vcm)
+ v(vrefp) v(vrefn) v(xdut.xm.vxp) v(xdut.xm.vxn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ i(vavdd) i(vvrefp) i(vvrefn) i(vlrefp) i(vlrefn) i(vvcm) v(avdd_src)
run

set wr_singlescale
set wr_vecnames
wrdata residue.txt v(xdut.phi1e) v(phi2e) v(xdut.phi2) v(xdut.clsa)
+ v(xdut.strobe) v(xdut.ramp) v(xdut.xm.stop) v(vinp) v(vinn) v(outp) v(outn)
+ v(xdut.xm.xc_xp) v(xdut.xm.xc_xn) v(vcm) v(vrefp) v(vrefn)
+ v(xdut.xm.vxp) v(xdut.xm.vxn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
