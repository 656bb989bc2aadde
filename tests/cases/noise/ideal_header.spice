* header of the ideal test cell, made by hand for tests/test_noise_engine.py
.temp 27
.param vdd=1.2
