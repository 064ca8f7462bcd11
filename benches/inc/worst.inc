* Include inside .control after setting the list worst_values; sets worst_low and worst_high to its smallest and largest entries (nan with an error line where an entry is not a finite number).
set worst_low = nan
set worst_high = nan
set worst_seen = 0
set worst_bad = 0

foreach worst_entry $worst_values
  let worst_number = 0
  let worst_number = ($worst_entry eq $worst_entry) and (abs($worst_entry) lt 1e30)
  if worst_number
    if $worst_seen eq 0
      set worst_low = $worst_entry
      set worst_high = $worst_entry
    end
    if $worst_entry lt $worst_low
      set worst_low = $worst_entry
    end
    if $worst_entry gt $worst_high
      set worst_high = $worst_entry
    end
    set worst_seen = 1
  else
    echo "Error: the entry $worst_entry is not a finite number"
    set worst_bad = 1
  end
end

if $worst_bad eq 1
  set worst_low = nan
  set worst_high = nan
end
if $worst_seen eq 0
  if $worst_bad eq 0
    echo "Error: no entries to pick the worst of"
  end
end
