# Catalogue with a TOML syntax error

name = "small_dff
kind = "ff"
