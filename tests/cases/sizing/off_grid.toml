# a width off the manufacturing grid

[[variant]]
name = "wide"
tree = [0.653, 0.15]
latch = [0.52, 0.15]
pull = [0.58, 0.15]
