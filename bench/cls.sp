* cls : coupling and plate switch of the level-shifting capacitors
* ==============================================================================
* cls.sp : coupling and plate switch of the level-shifting capacitors
* ==============================================================================
* Both sides are in the fine phase: plates on AMP, VCM switches and presets
* open. OUT carries the AC drive and AMP is held at VCM, so the current into
* AMP over the drive is the admittance of one CLS branch, 1 / (R + 1/sC).

vavdd AVDD 0 {vdd}
vcm VCM 0 0.9

* fine-phase controls
vcoarse  COARSE  0 0
vcoarseb COARSEB 0 {vdd}
vclsa    CLSA    0 {vdd}
vclsab   CLSAB   0 0
vpreset  PRESET  0 0
vpresetb PRESETB 0 {vdd}

* drive on OUT, AMP held at VCM
voutp OUTP 0 dc 0.9 ac 1
voutn OUTN 0 dc 0.9 ac 1
vampp AMPP 0 0.9
vampn AMPN 0 0.9

xdut AVDD 0 OUTP OUTN AMPP AMPN VCM COARSE COARSEB CLSA CLSAB PRESET PRESETB
+ lysca_cls

.control
set num_threads=1

* capacitance well below the plate pole, series resistance at 500 MHz where
* the unit's reactance is near 250 ohm
ac lin 50 10meg 500meg
let yp = i(vampp)
let yn = i(vampn)
let cp = imag(yp[0]) / (2 * pi * 10e6)
let cn = imag(yn[0]) / (2 * pi * 10e6)
let rp = real(1 / yp[length(yp) - 1])
let rn = real(1 / yn[length(yn) - 1])

let coupling = 1e12 * cn
if cp < cn
  let coupling = 1e12 * cp
end
let plate = rn
if rp > rn
  let plate = rp
end
let polep = 1e-9 / (2 * pi * rp * cp)
let polen = 1e-9 / (2 * pi * rn * cn)
let pole = polen
if polep < polen
  let pole = polep
end
let cp = 1e12 * cp
let cn = 1e12 * cn
echo "coupling_p_pf = $&cp"
echo "coupling_n_pf = $&cn"
echo "coupling_pf = $&coupling"
echo "plate_p_ohm = $&rp"
echo "plate_n_ohm = $&rn"
echo "plate_ohm = $&plate"
echo "pole_ghz = $&pole"
.endc

.end
