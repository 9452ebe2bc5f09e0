# No model bin above 1 mm of nfet

A sizing run with M1 at 1.5 mm and 2 mm as a single nfet_01v8 instance stopped
with "could not find a valid modelname". The kit's nfet_01v8 bins end at a
total width of 1.01 mm, whatever the finger count.

Fix: an nfet wider than 1 mm must be split into repeated instances. M1 stays at
1 mm (200 fingers of 5 um), which the sizing runs also found best for noise at
6.5 mA.
