# rule blocks written like those of the kit's extra deck, with made-up layer names

ThickGateOx_TGO_b_sep_tmp1 = ThickGateOx.ext_separation(Activ, 0.27.um)
ThickGateOx_TGO_b_sep = ThickGateOx_TGO_b_sep_tmp1.dup
Spare_TGO_b1 = ThickGateOx.ext_space(0.27.um)

-> do
    Cont_Act.ext_separation(GatPoly, 0.11.um)
end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11")
-> do
    ThickGateOx_TGO_b_sep.dup
end.().output("TGO.b", "Min. space between ThickGateOx and Activ = 0.27")
-> do
    NWell.ext_enclosed(Activ, 0.30.um)
end.().output("NW.c", "Min. NWell enclosure of P+Activ = 0.31")
-> (;x) do
    x = Via1.ext_rectangles(false, false, [["==", 0.19.um]], [["==", 0.19.um]], nil)
    x.drc(if_any(enclosed(Metal1) < 0.01.um, enclosed(Metal1, projection) < 0.05.um))
end.().output("V1.c1", "Min. Metal1 endcap enclosure of Via1 = 0.05")
-> do
    Metal2.ext_with_area([["<", 0.144.um2]])
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.144")
-> do
    Metal3.ext_with_area([["<", 0.144.um2]])
end.().output("M3.d", "Min. Metal3 area (µm²) = 0.144")
