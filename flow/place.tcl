# Pins, placement and fill
place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -density 0.6 -skip_io
detailed_placement
filler_placement {fa_fill_4 fa_fill_2 fa_fill_1}
check_placement
