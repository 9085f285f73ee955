* The including deck supplies vdd, vddd and ibias and drives srcp-srcn with its
* own source.

.include spice/channel.spice
.include spice/gemtap.spice

* SOURCE IMPEDANCE
* The source floats, because the IP sets the input common mode.
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* PIN LOADS
Cloadip outip 0 1p
Cloadin outin 0 1p
Cloadqp outqp 0 1p
Cloadqn outqn 0 1p
