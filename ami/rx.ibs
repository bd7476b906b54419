| ara-lock receiver pad: 50 ohm termination, 150 fF pad, and its IBIS-AMI model.
[IBIS Ver]      7.0
[File Name]     rx.ibs
[File Rev]      1.0
[Source]        ara-lock, an 8 Gb/s NRZ receiver slice on ASAP7 (pre-layout,
                predictive models). Pad and termination as rx_term is written;
                the AMI model's CTLE and clock recovery come from each corner's
                measured CTLE response and loop values.
[Notes]         Each pad is terminated by 50 ohm (x0.85 to x1.15 over corners)
                to vcm = vdd x 11/14 (0.550 V at typical), which a 20 pF
                capacitor holds: an AC ground over the data's band. Here that
                termination is the pair of linear clamps below, 233.3 ohm to
                ground and 63.64 ohm to vdd (11/14 of the way up, 50 ohm in
                parallel); both scale with the corner's resistors. The pad's
                150 fF is a pad figure and does not spread. The receiver is
                differential: [Diff Pin]'s 10 mV (the latch's sensitivity) is
                its threshold. Board AC coupling is outside this model.
                Corners: typ = tt (0.700 V, 25 C), min = ss (0.665 V, 105 C),
                max = ff (0.735 V, 0 C); the AMI parameter corner must name the
                same one.
[Disclaimer]    Pre-layout model on predictive device models.
[Copyright]     ara-lock project.
|
[Component]     ara_lock_rx
[Manufacturer]  ara-lock project
[Package]
| variable      typ     min     max
R_pkg           0.0     NA      NA
L_pkg           0.0nH   NA      NA
C_pkg           0.0pF   NA      NA
|
[Pin]  signal_name  model_name  R_pin  L_pin  C_pin
1      rxp          ara_rx
2      rxn          ara_rx
3      vdd          POWER
4      vss          GND
|
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        10mV   0ns         NA          NA
|
[Model]         ara_rx
Model_type      Input
Polarity        Non-Inverting
Vinl = 0.545V
Vinh = 0.555V
| variable      typ     min     max
C_comp          150fF   150fF   150fF
|
[Temperature Range]     25      105     0
[Voltage Range]         0.700V  0.665V  0.735V
|
| I = V / 233.3 ohm (x1.15 min, x0.85 max)
[GND Clamp]
| voltage   I(typ)      I(min)      I(max)
-0.70       -3.0000mA   -2.6087mA   -3.5294mA
-0.35       -1.5000mA   -1.3043mA   -1.7647mA
 0.00        0.0000mA    0.0000mA    0.0000mA
 0.70        3.0000mA    2.6087mA    3.5294mA
 1.40        6.0000mA    5.2174mA    7.0588mA
|
| voltage is vdd - Vpin; I = -V / 63.64 ohm (x1.15 min, x0.85 max)
[POWER Clamp]
| voltage   I(typ)      I(min)      I(max)
-0.70       11.0000mA    9.5652mA   12.9412mA
-0.35        5.5000mA    4.7826mA    6.4706mA
 0.00        0.0000mA    0.0000mA    0.0000mA
 0.70      -11.0000mA   -9.5652mA  -12.9412mA
 1.40      -22.0000mA  -19.1304mA  -25.8824mA
|
[Algorithmic Model]
Executable  Linux_gcc_64  rx_ami.so  rx.ami
[End Algorithmic Model]
|
[End]
