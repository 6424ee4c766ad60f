* datasheet case: a startup run deck
xdut vdd 0 en farlow_mixer
.end
