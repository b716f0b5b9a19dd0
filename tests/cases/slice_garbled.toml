canvas = "canvas.toml"
[ties
tap_cell = "ug_tap"
