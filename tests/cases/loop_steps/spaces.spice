* Written by python -m loop.study steps; do not edit
.param loop_step = 0.3042
