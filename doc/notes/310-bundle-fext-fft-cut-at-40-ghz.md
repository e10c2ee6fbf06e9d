# 310 Bundle channel: the ladder's FEXT seemed 7 % off because the reference FFT stopped at 40 GHz

**Failure.** The first comparison of the shielded bundle ladder (model/channel_bundle_shielded.sp) with the FFT
of the network's terms put the ladder's FEXT into the victim (2 mA, 78 ps pulse into neighbour 1's c, pads on)
7.1 % of the FEXT peak (0.034 mV) off at its worst point, against the 5 % the architecture allows a dropped
coupling (TORIL lane architecture, "Beyond the specification", Bundle floorplan and channel). NEXT was 2.1 % off.
The ladder with no coupling dropped gave 7.05 %, and with 40 sections instead of 20 gave 7.25 %, so neither the
drop nor the section count was the cause.

**Cause.** The reference, as the lone lane's pulse test has it, takes the network on the grid of frequencies(),
0 to 40 GHz, and cuts the pulse's spectrum there. In one dielectric the lines' FEXT is only what the loss and
the pads leave, and it rises with frequency, so the spectrum above 40 GHz carries a visible part of it: the
same network taken to 100 GHz moves the FEXT by 4.95 % of its peak and the NEXT by 2.05 %. Against the 100 GHz
reference the ladder is 2.9 % off in FEXT, and the fit of the skin rungs alone gives 3.1 % (the network with the
fitted rungs in place of (1+j)·R_s·√f, python, no ngspice).

**Fix.** The bundle's pulse reference takes the network to F_PULSE = 100 GHz (toril/channel.py,
bundle_model_pulse), where the pulse's envelope is below 1 % of its DC value. The lone lane's test and
network() keep their 40 GHz grid (the lone pulse test holds on it). Figures: datasheet section 16.1.
