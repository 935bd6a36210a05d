# The 19 stages alone: a stretch row as the bench configuration may give it.
[[spec]]
name = "ring_std_alone_energy"
figure = "ring_std_alone.ring_energy_fj"
stretch = true
min = 0
unit = "fJ"
