# Set-up on a fresh clone

On a fresh clone with an empty HOME, `make test` stopped with "No module named pytest", and after `make all` eight tests failed for want of the routed controller under build/flow. `make convert` ran the whole flow again on every call, and its `signoff sim` without `--samples 0` also ran the two mismatch samples of the converter offset row, so one converter run became three.

Only .ci/run installed the Python packages, and only `make flow` wrote the flow's outputs, as a phony target that always started from a clean folder.

requirements.txt lists the Python packages that argot/ and tests/ import. `make requirements` installs them with pip when requirements.txt is newer than build/requirements.stamp. The flow is now a file target on the five files that argot/controller_power.py and argot/flow_report.py read, rebuilt when rtl/argot_ctrl.sv or a file in flow/ changes; `make flow` still forces it. `make test`, `make convert` and `make crossings` depend on the packages, the build and those five files, and `make convert` passes `--samples 0`.

.ci/run installs make, gcc, g++, git, patch, time and perl from Debian's packages where a tool is missing, with one `apt-get update` first: Verilator needs a compiler and perl's modules, the flow runs GNU time, and signoff calls git, patch and cc.

The first trial of both commands on a fresh clone with an empty HOME (commit 7ecb26b) passed `make test`, 317 tests with the one expected failure. `make convert` ran the converter and met its rows, but it ended with status 2: its last line read the codes from post.log, and the converter bench is a command, whose output signoff writes to command.log. It reads command.log now.
