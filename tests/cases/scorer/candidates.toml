# fixed candidates of the scorer fault's screen-only search, each changed from the committed sizes;
# each fails hold at fs_1p32_85 and is drawn smaller than the committed cell
[[candidate]]
name = "narrow_access"
access_w = 0.5
access_l = 0.13

[[candidate]]
name = "half_access"
access_w = 1.5
