"""Bus layout through sign-off: Magic Tcl to draw, Magic and KLayout DRC, Magic extraction,
Netgen LVS. Design rules are read from the kit's tech file, never typed.

    from partivolt.layout.bus import draw
    from partivolt.layout.signoff import signoff, extract
"""
