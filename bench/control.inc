* ----------------------------------------------------------------------------
* control.inc  bench control through kit buffer and level shifter
* ----------------------------------------------------------------------------

* A bench source at DVDD level drives each switch control as the sequencer's output would, through
* a kit buffer at DVDD and a level shifter.
.subckt control DVDD AVDD IN Y YB
rsource IN  IN_PIN 100
xbuffer BUF IN_PIN DVDD 0 sg13g2_buf_1
xshift  DVDD AVDD 0 BUF Y YB level_shifter
.ends control
