# timing repair after the CTS step
# Hold is repaired even where the fix costs setup slack, because otherwise the resizer leaves
# hold misses of the falling-edge registers in place while any setup path is short.
repair_timing_helper -setup
repair_timing_helper -hold -allow_setup_violations
detailed_placement
check_placement -verbose
