# frozen_string_literal: true

-> do
    Activ.ext_with_area([["<", 0.122.um2]])
end.().output("Act.d", "Min. Activ area (µm²) = 0.122")
-> do
    Metal2.ext_with_area([["<", 0.144.um2]])
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.144")
-> do
    V1.ext_space(0.29.um)
end.().output("V1.b1", "Min. Via1 space in an array of more than 3 rows and more then 3 columns (V1.b1 is only required in one direction. The distance of the other direction must be at least V1.b.) = 0.29")
-> do
    V1.enclosed(Metal2, projection) < 0.05.um
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (For vias at Metal2 corners at least one side must be treated as an endcap and for the other sides rule M2.c can be applied.) = 0.05")
