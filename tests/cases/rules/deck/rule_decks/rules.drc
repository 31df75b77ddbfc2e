# frozen_string_literal: true

# Rule NW.b1: Min. PWell width between NWell regions (different net)  is 1.80 um
nw_b1_value = drc_rules['NW_b1'].to_f
nw_b1.output('NW.b1', "5.1.NW.b1 : Min. PWell width between NWell regions (different net)  is #{nw_b1_value} um")

# Rule Gat.b: Min. GatPoly space or notch is 0.18µm.
gat_b_value = drc_rules['Gat_b'].to_f
gat_b_l.output('Gat.b', "5.8. Gat.b :Min. GatPoly space or notch: #{gat_b_value} µm")

# Rule Cnt.a: Min. and max. Cont width is 0.16µm
cnt_a_value = drc_rules['Cnt_a'].to_f
cnt_a_l.output('Cnt.a', "5.14. Cnt.a : Min. and max. Cont width: #{cnt_a_value} µm")

# Rule LU.b: Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.00 um
lu_b_value = drc_rules['LU_b'].to_f
lu_b_l.output('LU.b', "7.2. LU.b : Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie: #{lu_b_value} µm")
