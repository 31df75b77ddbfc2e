# the block's floorplan
export DIE_AREA = 0 0 152.64 151.2
export CORE_AREA = 25.92 26.46 126.72 124.74
