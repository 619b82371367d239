# A short shorter than the pg filter (design review W3)

Not attempted yet. The release of any in-boost dip detector is the hard part: released
with vout still recovering, the gates store the rest of the swing (the rule of the
architecture's "The boost bias"), so it needs a hold of about the recovery time (several
us) after vout is back above its threshold, not only a trip below ~1.3 V.
