# the block's floorplan without its die
export CORE_AREA = 25.92 26.46 126.72 124.74
