* static bias code and zero, as the sequencer passes them outside test mode

xdc0 code0 logic_pin level={vddd*bit(code, 0)}
xdc1 code1 logic_pin level={vddd*bit(code, 1)}
xdc2 code2 logic_pin level={vddd*bit(code, 2)}
xdc3 code3 logic_pin level={vddd*bit(code, 3)}
xdc4 code4 logic_pin level={vddd*bit(code, 4)}
xdz zero logic_pin level={vddd*zero}
