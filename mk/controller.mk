.PHONY: controller

controller:
	benches/controller.sh
