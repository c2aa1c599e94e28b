# timing repair after the clock tree
# The row selects miss setup at slow whatever is done (see the README), so hold is repaired
# even where the fix costs setup slack. Otherwise the resizer leaves hold misses of the
# falling-edge registers in place.
repair_timing_helper -setup
repair_timing_helper -hold -allow_setup_violations
detailed_placement
check_placement -verbose
