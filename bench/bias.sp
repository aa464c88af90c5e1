* bias mirror check
.option num_threads=1
xb AVDD 0 IBIAS VBP lysca_bias
vdd AVDD 0 {vdd}
ib AVDD IBIAS 50u
.op
.control
op
print v(ibias) v(vbp)
echo "vbn = $&v(ibias)"
.endc
.end
