fix_cell reset_clamp iso_and_x1 VDD R0 76.320 56.700
fix_cell enable_clamp iso_and_x1 VSS MX 38.400 64.260
