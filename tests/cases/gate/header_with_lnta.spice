* models and a second lnta
.include models_good.spice
.lib models_with_lnta.spice tt
