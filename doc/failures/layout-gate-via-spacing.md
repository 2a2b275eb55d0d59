# Metal 1 spacing beside the narrowest devices

Each device leaves its guard ring on metal 1 bars, with the gate via 0.6 um and the drain via 1.4 um to the left of the ring. The first clean LVS run (`signoff run signoff/lepca_core.toml --only drc,lvs,pex`) failed DRC with one m1.2 error in KLayout and four met1.2 errors in Magic at (7.6 to 8.2, 48.2) um, at the local inverter's NMOS (W=0.42). On so narrow a device the drain bar, centred on the finger, passes 0.09 um under the gate via. Single-finger devices under 2 um wide now carry their drain and source bars 0.05 um below the finger centre and 0.3 um high, and wider ones put their drain vias on the upper part of each finger and the source vias on the lower part, as the multi-finger devices do. The same run then passed DRC in both decks.
