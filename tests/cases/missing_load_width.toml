# test case: the sizes of design/bhmix.sizes.toml without load.w_um (design review finding 8)
made_by = "first cut"

[pair]
units = 32
nx = 1
le_um = 0.9
we_um = 0.07
rows = 4

[load]
l_um = 7.0

[bleeder]
fingers = 28
finger_w_um = 10.0
l_um = 0.3
res_unit_w_um = 0.5
res_l_um = 12.6

[tail]
fingers = 32
finger_w_um = 10.0
l_um = 0.25
res_unit_w_um = 1.0
res_l_um = 5.3

[lo]
cap_units = 2
cap_w_um = 58.0
rt_w_um = 13.0
rt_l_um = 1.0

[rf]
bias_w_um = 0.5
bias_l_um = 3.9

[bias]
ratio = 8
ref_w_um = 1.0
ref_l_um = 45.7
mirror_w_um = 5.0
mirror_l_um = 2.0
tail_ref_mult = 11
bleeder_ref_fingers = 6

[vb]
target_w_um = 1.0
target_l_um = 190.0
pair_w_um = 4.0
pair_l_um = 1.0
pass_fingers = 2
pass_finger_w_um = 10.0
pass_l_um = 0.5
sink_fingers = 20
decap_units = 5
decap_w_um = 58.0
comp_cap_w_um = 10.0
comp_res_l_um = 20.0

[bench]
lo_amplitude_v = 0.65
rf_amplitude_v = 0.002
