kind = "models"
kit = "nokit"

[[spec]]
name = "dead_time"
figure = "channel.dead_time_ns"
max = 20
unit = "ns"
about = "onset to armed"

[[spec]]
name = "holdoff_30_setting"
figure = "holdoff_30.mean_ns"
min = 28.5
max = 31.5
unit = "ns"
