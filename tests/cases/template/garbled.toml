# template.toml cut off in the middle of the [site] table
[site]
name = "ErvaCore"
width = 0.48
height =
