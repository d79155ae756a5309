# Catalogue in Latin-1

name = "small_dff é"
