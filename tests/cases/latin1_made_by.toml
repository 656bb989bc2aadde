# test case: the sizes of design/bhmix.sizes.toml with made_by written in Latin-1, which TOML does not allow
made_by = "first cut, révision 2"

[pair]
units = 32
nx = 1
le_um = 0.9
we_um = 0.07
rows = 4

[load]
w_um = 2.0
l_um = 7.8

[bleeder]
fingers = 22
finger_w_um = 10.0
l_um = 0.25
ref_w_um = 10.0
res_unit_w_um = 0.5
res_l_um = 10.5

[tail]
fingers = 32
finger_w_um = 10.0
l_um = 0.25
ref_w_um = 10.0
res_unit_w_um = 1.0
res_l_um = 8.0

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
ref_w_um = 1.02
ref_l_um = 45.7
mirror_w_um = 5.0
mirror_l_um = 2.0
tail_ref_mult = 11

[vb]
target_w_um = 1.0
target_l_um = 224.0
amp_tail_mult = 4
pair_fingers = 2
pair_finger_w_um = 10.0
pair_l_um = 1.0
pass_fingers = 4
pass_finger_w_um = 10.0
pass_l_um = 0.3
decap_units = 4
decap_w_um = 65.0

[bench]
lo_amplitude_v = 0.70
rf_amplitude_v = 0.002
