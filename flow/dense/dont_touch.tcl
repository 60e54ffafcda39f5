# nets only, because global_connect skips an instance marked do not touch and leaves its supply pins unconnected
set_dont_touch [get_nets *]
