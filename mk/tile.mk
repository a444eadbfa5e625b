.PHONY: typ8

# eight echoes through the array at typical, outside CI
typ8: all
	signoff sim signoff/ruftia_array.toml array_typ --corner tt --out build/signoff/typ8
