* STORAGE NODE CURRENTS
* Keep a line above .control: in an included file that begins with .control, ngspice takes
* an unquoted ' $name' to the end of its line for a comment
* An operating point at each level, SN held by each condition's source
.control
foreach level -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.3 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8
  foreach condition hold_low hold_high test_low test_high
    alter v{$condition} dc = $level
  end
  op
  foreach condition hold_low hold_high test_low test_high
    let current = -i(v{$condition})
    echo "leakage $condition $level $&current"
  end
end
.endc
