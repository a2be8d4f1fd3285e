* ----------------------------------------------------------------------------
* measure_vco_cport.inc  control-port capacitance at one offset
* ----------------------------------------------------------------------------

let cport_now = abs(imag(i(vctl)))/(2*pi*1e6)*1e12
if cport_now > cport_max
  let const.cport_max = cport_now
end
if $offset = 0.3
  let const.cport_mid = cport_now
end
