farpel channel bench

.include $ROOT/channel/route.sp

* Victim drive, 1 V differential source, one-UI pulse
* The post script checks this pulse against UI, PULSE_DELAY and PULSE_EDGE in
* farpel/channel.py, so change both together. Vvn is reversed to drive src_n negative.
Vvp src_p 0 dc 0 ac 0.5 pulse(0 0.5 20p 2p 2p 60.5p 10n)
Vvn 0 src_n dc 0 ac 0.5 pulse(0 0.5 20p 2p 2p 60.5p 10n)
Rvp src_p vin_p 50
Rvn src_n vin_n 50

* Aggressor drive, quiet until altered
Vap asrc_p 0 dc 0 ac 0
Van 0 asrc_n dc 0 ac 0
Rap asrc_p ain_p 50
Ran asrc_n ain_n 50

Xroute vin_p vin_n ain_p ain_n vout_p vout_n aout_p aout_n route_line_pair

* Far-end terminations
Rtvp vout_p 0 50
Rtvn vout_n 0 50
Rtap aout_p 0 50
Rtan aout_n 0 50

.control
option noinit

* Sweep the victim
ac lin 801 0 100g
write channel_ac.raw v(vout_p) v(vout_n)

* Sweep the aggressor into the quiet victim
alter @vvp[acmag] = 0
alter @vvn[acmag] = 0
alter @vap[acmag] = 0.5
alter @van[acmag] = 0.5
ac lin 801 0 100g
write channel_fext.raw v(vout_p) v(vout_n) v(ain_p) v(ain_n)

* Send the pulse down the victim
tran 0.25p 2n 0 0.25p
write channel_tran.raw v(src_p) v(src_n) v(vout_p) v(vout_n)

* Report the time of the three analyses
rusage time
.endc

.end
