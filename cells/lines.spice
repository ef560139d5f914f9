* Lumped line
* Q = 15 at 60 GHz: the series resistance is 2*pi*60 GHz*L/15 and stays
* the same at DC, so it also sets the line's DC drop.
.subckt line a b ind=100p
lseries a mid {ind}
rseries mid b {2*3.14159265*60e9*ind/15}
.ends line
