# Kit written for every case that does not bring its own.
[ties]
distance_um = 5.0
