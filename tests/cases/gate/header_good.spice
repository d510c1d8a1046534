* models
.param mismatch_factor=1
.include models_good.spice
