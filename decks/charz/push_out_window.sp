* a step ends once its push-out limit has passed, so that a Q later than the
* limit reads as failing at the forced edge; never past the whole window
let short_stop = {{edge_time}} + {{edge_shift}} * off * 1e-12 + {{limit}} * reference + {{margin}}
let short_stop = short_stop + ({{stop}} - short_stop) * (short_stop gt {{stop}})
let short_forced = short_stop - 5e-12
