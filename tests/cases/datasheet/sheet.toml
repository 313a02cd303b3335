# Datasheet layout for the tests
model = ["lane.eye_1e12_mv"]

[[group]]
title = "Lane"
benches = ["lane"]

[[group]]
title = "Link model"
benches = ["model"]

[[group]]
title = "Pad"
benches = ["return_loss"]

[[group]]
title = "Logic"
benches = ["logic*"]

[[group]]
title = "Review rows"
benches = ["r[0-9]*", "l[0-9]*"]

[[figure]]
figure = "lane.eye_height_mv"
unit = "mV"
about = "far-end eye height"

[[figure]]
figure = "lane.eye_1e12_mv"
unit = "mV"
about = "eye height at 1e-12 of the model"

[[plot]]
column = "eye"
row = "lane.eye_height_mv"

[[plot]]
column = "return_loss"
row = "rl"

[[plot]]
column = "energy"
row = "energy"
