# Figures of every OTA bench at one condition, each inside its rows, as the post scripts print them
[ac]
gain_db = [54.8]
ugb_mhz = [3.7]
pm_deg = [71.5]

[noise]
vin_nv = [15.0]

[dc]
vocm_v = [0.6040, 0.6041, 0.6042, 0.6043, 0.6044]
gain_at_swing_db = [53.7]
supply_ua = [47.1]

[cmfb]
pm_deg = [57.5]
ugf_mhz = [1.29]
loop_gain_db = [76.1]
step_error_deg = [0.73]

[power_up]
vocm_v = [0.604]
vod_v = [0.0]
cm_settle_ns = [552.0]
