* Mismatch parameters of the preflight test models
.param sigma_vth = 0
