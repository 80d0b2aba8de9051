Converter code error at the fast corner
=======================================

With the first comparator, the whole converter read codes 3 and 252 as 1 and 254 at the fast
corner, an error of 2 LSB against the limit of 1.5, while the typical and slow corners were within
1 LSB (convert). Both ends moved outward, so the converter saw every difference larger than it
was. The cause was the common-mode drift of the first comparator: its single-ended gain inverters
passed the error that both memories share, and at the fast corner that shifted the decisions by
more than a least significant bit. The differential stage that now compares the two
inverter-feedback outputs rejects the shared error, and the fast corner converts within 1 LSB
(codes 3, 64, 128, 191 and 251).
