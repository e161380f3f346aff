* Written by python -m loop.study steps; do not edit
.param loop_stp=0.3042
