"""sa13rings: thin Python drivers over KLayout, the kit's decks, ngspice and OpenROAD."""
