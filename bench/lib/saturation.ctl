* ------------------------------------------------------------------------------
* saturation.ctl : vds - vdss of shadow devices
* ------------------------------------------------------------------------------
* Reads sat_nmos and sat_pmos, lists of shadow labels. Shadow L is the kit
* device xsh_L with its drain on sh_L_d and its source on sh_L_s. Sets the
* vector sat_L (V) in the current plot. When sat_before names the plot of an
* earlier pass, sat_L is the least of the two.

foreach sat_label $sat_nmos
  let sat_pass_{$sat_label} = v(sh_{$sat_label}_d) - v(sh_{$sat_label}_s) - @n.xsh_{$sat_label}.nsg13_lv_nmos[vdss]
end
foreach sat_label $sat_pmos
  let sat_pass_{$sat_label} = v(sh_{$sat_label}_s) - v(sh_{$sat_label}_d) - @n.xsh_{$sat_label}.nsg13_lv_pmos[vdss]
end

* a failed line leaves sat_L undefined, never at this pass's value alone
foreach sat_label $sat_nmos $sat_pmos
  if $?sat_before
    let sat_{$sat_label} = min(sat_pass_{$sat_label}, {$sat_before}.sat_{$sat_label})
  else
    let sat_{$sat_label} = sat_pass_{$sat_label}
  end
end
