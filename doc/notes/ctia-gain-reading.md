# CTIA gain reading and the tail cascode

The first OTA had a single NMOS tail device. The ota bench drives vmid with the AC stimulus, so the input
common mode moves by the whole stimulus while vmid − in is only about a thousandth of it at 1 Hz. The OTA's
common-mode gain (0.12 at tt in a scratch open-loop AC deck with both inputs driven) then shows up in
v(out)/(vmid − in). In scratch runs of the CTIA bench at tt the reading moved from 66.4 to 69.2 dB when only
the DC current at `in` was changed (the real DAC at code 32, a passive stand-in, and the stand-in with 2.4 nA
either way), while a `.dc` sweep of the open-loop OTA gave 66.4 dB. We cascoded the tail (`xmtc`, gate on
`ncascode`), which cut the common-mode gain to 0.017 in the same deck. That revision then read
64.05 to 64.18 dB over the four loads against 64.19 dB from its `.dc` sweep. Later revisions keep the cascode,
and `signoff sim signoff/column.toml ota --corner tt` gives the figure that the row judges.
