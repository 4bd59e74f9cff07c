# Calibration short set to match the line

The calibration gate was first sized as a hard short (32 fins, about 240 Ω, and the aim was to go lower). In operation each side of rx_term sees about 170 Ω of line and driver, and the trip-point mismatch of the two inverters reaches the outputs with a gain of about 1 + Rf/Rs, where Rf is the feedback resistance and Rs the resistance each input sees. A short much below 340 Ω would therefore calibrate a larger rx_term offset than the one present with data, and leave the difference as residual.

The gate now has 24 fins a device, which the testbench measures as about 320 Ω, so each side sees about 160 Ω in calibration. The residual of the whole chain is judged by the offset bench.

The offset bench checks it. Seed 12 at tt, calibrated with the gate, sees -5.47 mV of rx_term offset in calibration against -4.87 mV in the data state and leaves residuals of -9.02 and -3.09 mV. With a 1 ohm bench short added across the pads it sees -15.15 mV and leaves -14.10 and -15.11 mV (`make offset-short`).
