# Study cell script of a generator that the estimate does not cover
cosyguard::mos_array -name mos_array -type n -fingers 2 -width 2 -length 1
