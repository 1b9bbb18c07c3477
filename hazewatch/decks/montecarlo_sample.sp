* sample @sample: draw every device again with seed @seed
setseed @seed
mc_source
@points
