.PHONY: offsets

# ota offset and chop residue over 30 fixed-seed mismatch samples at tt, about 3 cpu minutes
offsets:
	signoff sim signoff/bostra.toml ota_offset --corner tt --samples 30 -j 2
