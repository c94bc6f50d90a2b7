# keep every cell as instantiated: the block must use the central set as drawn
set_dont_touch [get_cells *]
