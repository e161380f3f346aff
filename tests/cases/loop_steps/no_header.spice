.param loop_step=0.3042
