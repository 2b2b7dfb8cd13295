# the cocotb modules here run only inside the simulator
collect_ignore = ["cases.py", "reset_test.py"]
