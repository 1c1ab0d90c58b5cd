Metal 3 area at the detector gate via
-------------------------------------

When GS was moved from m3 to m4, the gate's via2 and via3 were placed one on
the other with only their own enclosures of m3 between them, a pad of 0.42 um
by 0.40 um. Both DRC decks flagged it (KLayout m3.6 and Magic met3.6, minimum
area 0.24 um2). The m3 pad is now 0.42 um by 0.60 um.
