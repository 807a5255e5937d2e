* Gilda optics fit: small-signal loss at 8 GHz, rise and fall, fall with undershoot
.param vdd=0.7 rscale=1 cscale=1
.include channel.sp

* junction current sources, 1 V = 1 mA
Vsmall jsmall 0 dc 5 ac 1
Vstep jstep 0 pwl(0 2.6 1n 2.6 1.001n 7.4 3n 7.4 3.001n 2.6)
Vplain jplain 0 pwl(0 7.4 1n 7.4 1.001n 2.6)
Vunder junder 0 pwl(0 7.4 1n 7.4 1.001n 1.1 1.025n 1.1 1.026n 2.6)

Xsmall jsmall optsmall optics
Xstep jstep optstep optics
Xplain jplain optplain optics
Xunder junder optunder optics

.control
* DC scaling at the bias
op
let dc_ma = v(optsmall)
echo "optics_dc_5ma = $&dc_ma"

* loss at 8 GHz
ac dec 20 1e6 2e10
let gain_low = -999
let gain_8g = -999
meas ac gain_low find vdb(optsmall) at=1e6
meas ac gain_8g find vdb(optsmall) at=8e9
if gain_low > -900 and gain_8g > -900
  let gain_db = gain_8g - gain_low
  echo "optics_gain_8g_db = $&gain_db"
else
  echo "optics_gain_8g_db = nan"
end

* Failed measurements keep the preset -1, so every figure is tested before printing.
tran 0.1p 4n
let rise = -1
let fall = -1
let fall_half = -1
let under_half = -1
meas tran rise trig v(optstep) val=3.56 rise=1 targ v(optstep) val=6.44 rise=1
meas tran fall trig v(optstep) val=6.44 fall=1 targ v(optstep) val=3.56 fall=1
meas tran fall_half when v(optplain)=5 fall=1
meas tran under_half when v(optunder)=5 fall=1
if rise > 0
  let rise_ps = rise*1e12
  echo "optics_rise_ps = $&rise_ps"
else
  echo "optics_rise_ps = nan"
end
if fall > 0
  let fall_ps = fall*1e12
  echo "optics_fall_ps = $&fall_ps"
else
  echo "optics_fall_ps = nan"
end
if fall_half > 0
  let fall_half_ps = (fall_half - 1n)*1e12
  echo "optics_fall_t50_ps = $&fall_half_ps"
else
  echo "optics_fall_t50_ps = nan"
end
if under_half > 0
  let under_half_ps = (under_half - 1n)*1e12
  echo "optics_fall_undershoot_t50_ps = $&under_half_ps"
else
  echo "optics_fall_undershoot_t50_ps = nan"
end
.endc
.end
