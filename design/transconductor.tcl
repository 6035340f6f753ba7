# Transconductor targets

# Operating conditions
vdd_v 3.3
vcm_v 1.6
vc_range_v 1.3 1.9
i0_ua 25
vin_peak_v 0.2
rload_ohm 2000
cload_ff 50

# Guard bands over the limits of the specification
ratio_margin_pct 20
supply_margin_pct 20
pole_least_mhz 150
steering_least 1.5

# Headroom margins at every corner
m9_margin_v 0.05
m6_margin_v 0.2
m3_margin_v 0.1
m12_margin_v 0.1
m1_overdrive_v 0.3
m1_margin_v 0.3

# Choices of the sizer
steering_target 2
k35_root 0.72
vc_step_v 0.05
vc_steps 6
m1_length_least_um 1
fingers_most 40

# Finger width and length of each matched group
m1_finger_um 1
m3_finger_um 2
m5_finger_um 4
m9_finger_um 6
m11_finger_um 6
m3_length_um 1
m5_length_um 1
m9_length_um 1
m11_length_um 1
