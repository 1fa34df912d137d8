"""Step 6: layout. Magic writes each device with the kit's generators (magic.py, layout/devices.tcl);
KLayout Python places, wires and labels them in the top cell (place.py)."""
