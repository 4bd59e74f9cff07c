# Inverse FFT of a single pole at a 100 GHz band

The test that compares the inverse-FFT pulse of a single-pole S21 (2 GHz corner) with its closed form first allowed 0.5% of the peak and failed at 0.72%. The largest difference sits at the corners of the 2 ps pulse edges. A single pole rolls off only as 1/f, so cutting its spectrum at 100 GHz leaves a visible band-limit error there. A 200 GHz band gives 0.18% and a 400 GHz band 0.02%, which confirms the cause.

The test keeps the bench's 100 GHz band and allows 1% of the peak, which still catches a factor of 2 or a conjugated S21 (both give errors near 100%). The route itself rolls off far faster than a single pole, and its transient agrees with its inverse FFT to 0.39%.
