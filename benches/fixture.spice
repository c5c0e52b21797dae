.include fixture_macro.spice
.include fixture_pins.spice
