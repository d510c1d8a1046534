.include models_absent.spice
